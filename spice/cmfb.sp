* switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss

* sense capacitors
xsensep outp cmc cap_cmim w=3u l=3u m=6 $ 84 fF, against about 0.3 pF of control gate
xsensen outn cmc cap_cmim w=3u l=3u m=6

* refresh capacitors, on vcm and vbn in p1, across the sense capacitors in p2
xrefp topp botp cap_cmim w=3u l=3u m=3
xrefn topn botn cap_cmim w=3u l=3u m=3
xs1p topp vcm p1 p1b vdd vss tgate wn=1.8u wp=2.6u $ 16 kohm at slow on 3 units
xs1n topn vcm p1 p1b vdd vss tgate wn=1.8u wp=2.6u
xs2p botp vbn p1 p1b vdd vss tgate wn=0.5u wp=0.3u $ mainly NMOS near 0.35 V
xs2n botn vbn p1 p1b vdd vss tgate wn=0.5u wp=0.3u
xs3p topp outp p2 p2b vdd vss tgate wn=1.8u wp=2.6u
xs3n topn outn p2 p2b vdd vss tgate wn=1.8u wp=2.6u
xs4p botp cmc p2 p2b vdd vss tgate wn=0.5u wp=0.3u
xs4n botn cmc p2 p2b vdd vss tgate wn=0.5u wp=0.3u
.ends cmfb
