* Fleischer-Laker low-pass biquad, fully differential
* The capacitors, their switches and the resets are the leaf biquad_core, which signoff
* supplies from its schematic or its extracted layout.

.subckt biquad vgp vgn outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+ vbp vbpc vbnc vbn vcm vcmi vdd vss

* integrator 1, integrates in p2
xota1 vgp vgn v1p v1n cmc1 vbp vbpc vbnc vbn vdd vss ota
xcmfb1 v1p v1n cmc1 vcm vbn p1 p1b p2 p2b vdd vss cmfb

* integrator 2, integrates in p1
xota2 vg2p vg2n outp outn cmc2 vbp vbpc vbnc vbn vdd vss ota
xcmfb2 outp outn cmc2 vcm vbn p1 p1b p2 p2b vdd vss cmfb

* capacitors, switches and resets
xcore vgp vgn v1p v1n vg2p vg2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+ vcm vcmi vdd vss biquad_core

* Wire loads of the OTA-to-leaf wires, which are not drawn yet: about 100 um of Metal3
* with its vias to each virtual ground, and as much again on the outputs to the CMFB
* and the pins. The leaf's own wiring comes from its extraction.
cw1p vgp vss 20f
cw1n vgn vss 20f
cw2p vg2p vss 20f
cw2n vg2n vss 20f
cwo1p v1p vss 40f
cwo1n v1n vss 40f
cwo2p outp vss 40f
cwo2n outn vss 40f
.ends biquad
