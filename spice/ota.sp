* folded-cascode fully differential OTA, PMOS input
.subckt ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss

* tail and input pair, wells on the common source
xtail tail vbp vdd vdd sg13_lv_pmos w=288u l=0.5u ng=36 $ 165 uA, 0.6 uA/um keeps VDS,sat near 0.16 V at hot_low
xinp foldn inp tail tail sg13_lv_pmos w=128u l=0.3u ng=16 $ gm/Id near 20 at VCMI, wide for settling
xinn foldp inn tail tail sg13_lv_pmos w=128u l=0.3u ng=16

* folding sinks, about one third on vbn and two thirds on the common-mode control
xsinkp foldp vbn vss vss sg13_lv_nmos w=24u l=1u ng=3 $ same density as the bias diode
xsinkn foldn vbn vss vss sg13_lv_nmos w=24u l=1u ng=3
xcmp foldp cmc vss vss sg13_lv_nmos w=54u l=1u ng=6 $ sized so that cmc settles within 10 mV of vbn
xcmn foldn cmc vss vss sg13_lv_nmos w=54u l=1u ng=6

* NMOS cascodes, gates driven by the boosters
xncp outp gatep foldp vss sg13_lv_nmos w=48u l=0.4u ng=6 $ wide for low VGS, which the booster must reach
xncn outn gaten foldn vss sg13_lv_nmos w=48u l=0.4u ng=6

* The sg13_lv NMOS gives gm/gds of only 15 to 40 here, so each NMOS cascode is regulated.
* Its booster holds the folding node at vbnc with a PMOS pair, because an NMOS
* common-source booster would park it at one VGS, over 0.3 V at ss and 0 C.
* The pair is narrow and its well is on vdd, so that its sources sit high enough for the
* booster output to reach the cascode gate near 0.6 V.
xbtailp btailp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ 11 uA, booster faster than the loop
xbtailn btailn vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xbfoldp gatep foldp btailp vdd sg13_lv_pmos w=1u l=0.5u ng=1
xbfoldn gaten foldn btailn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xbrefp bmirp vbnc btailp vdd sg13_lv_pmos w=1u l=0.5u ng=1
xbrefn bmirn vbnc btailn vdd sg13_lv_pmos w=1u l=0.5u ng=1
xbdiodep bmirp bmirp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ long for booster gain
xbdioden bmirn bmirn vss vss sg13_lv_nmos w=2u l=1u ng=1
xbloadp gatep bmirp vss vss sg13_lv_nmos w=2u l=1u ng=1
xbloadn gaten bmirn vss vss sg13_lv_nmos w=2u l=1u ng=1

* PMOS cascodes and sources
xpcp outp vbpc srcp vdd sg13_lv_pmos w=144u l=0.5u ng=16 $ low density for headroom at +0.15 V, hot_low
xpcn outn vbpc srcn vdd sg13_lv_pmos w=144u l=0.5u ng=16
xsrcp srcp vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 $ 53 uA, one third of the tail
xsrcn srcn vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12

* output load for phase margin in the hold phase, where the feedback factor is near 1
xcompp outp vss cap_cmim w=3u l=3u m=4
xcompn outn vss cap_cmim w=3u l=3u m=4
.ends ota
