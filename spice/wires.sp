* wire loads of the weight array's nets, from the capacitance extraction of the drawn array
* at typ (signoff/weight_array.toml), for the generator while it simulates the array's schematic
.subckt wires vgp vgn vrefp vrefn vcm vcmi vss
cvgp vgp vss 81f
cvgn vgn vss 76f
cvrefp vrefp vss 91f
cvrefn vrefn vss 90f
cvcm vcm vss 443f
cvcmi vcmi vss 76f
.ends wires
