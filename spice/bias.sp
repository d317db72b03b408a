* constant-gm bias, cascode bias lines, VCM and VCMI
.subckt bias vbp vbpc vbnc vbn vcm vcmi vdd vss

* constant-gm core, about 9 uA a branch at typ
xpdiode vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ density of the OTA's PMOS sources
xpmirror vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xndiode vbn vbn vss vss sg13_lv_nmos w=6.4u l=1u ng=1 $ density of the OTA's folding sinks
xnwide vbp vbn src vss sg13_lv_nmos w=25.6u l=1u ng=4 $ 4 times the diode
xrcore src vss vss rppd w=1u l=32u $ about 8.4 kohm sets gm near 1/R

* start-up, off once vbn is up
xstpull start vss vdd vdd sg13_lv_pmos w=0.3u l=16u ng=1 $ weak, well under 1 uA
xstsense start vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=1 $ holds start near 0 V once vbn is up
xstkick vbp start vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* folding node reference for the OTA's boosters, I*R tracks VDS,sat of the sinks
xpfold vbnc vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xrnfold vbnc vss vss rppd w=1u l=92u $ about 0.24 V at typ

* PMOS cascode bias, replica at the cascode's density above I*R
xncas vbpc vbn vss vss sg13_lv_nmos w=6.4u l=1u ng=1
xpcasrep vbpc vbpc pfold vdd sg13_lv_pmos w=28u l=0.5u ng=4
xrpfold vdd pfold vss rppd w=1u l=80u $ about 0.23 V across the PMOS sources at typ

* VCM and VCMI from one divider of four equal resistors, 7.4 kohm each
xrdiv1 vdd d1 vss rppd w=1u l=28u
xrdiv2 d1 vcm vss rppd w=1u l=28u
xrdiv3 vcm vcmi vss rppd w=1u l=28u
xrdiv4 vcmi vss vss rppd w=1u l=28u
xdeccm vcm vss cap_cmim w=20u l=20u m=16 $ 9.7 pF
xdeccmi vcmi vss cap_cmim w=20u l=20u m=16
.ends bias
