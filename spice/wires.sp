* wire load estimates on the weight array's nets, until the array is drawn
.subckt wires vgp vgn vrefp vrefn vcm vcmi vss
* summing buses run the length of the array, about 300 um on Metal2
cvgp vgp vss 40f
cvgn vgn vss 40f
cvrefp vrefp vss 60f
cvrefn vrefn vss 60f
cvcm vcm vss 80f
cvcmi vcmi vss 80f
.ends wires
