# Weight array: layout, extraction and ratios

The weight array holds the three sets of sine weights (C, A and B, each w1 to w4 of 3, 6, 8 and 9 units on the P and N sides) and their 132 input switches. It is drawn by layout/weight_array.tcl, a Magic script that places the kit's cap_cmim and sg13_lv_nmos/pmos generator cells and wires them on fixed tracks. `make layout` writes build/layout/weight_array.gds and the picture below (doc/weight_array_layout.png, KLayout in batch mode). The schematic it must match is spice/weight_array.sp, written by tools/weight_array.py.

![weight array layout](../weight_array_layout.png)

The block is 454 × 98 µm (44,626 µm², weight_array.area_um2). The capacitor grid runs across the middle, the top-plate switches and the reference buses sit below it and the bottom-plate switches and the virtual-ground buses above it. The south switch row is the widest part and sets the width.

## Ports

| Port | Function |
|---|---|
| vrefp, vrefn, vcm | reference side: top plates in p1, on Metal3 tracks south of the grid |
| vcmi, vgp, vgn | virtual-ground side: bottom plates, on Metal3 tracks north of the grid |
| bot_XX ... crsb_XX | the twelve switch controls of pair XX (c1 to b4), on the Metal1 gate lines of the switch rows |
| vdd, vss | Metal1 rails of both switch rows, joined west of the block, and vss also ties every dummy unit |

The internal nets tp_XX, tn_XX (top plates) and bp_XX, bn_XX (bottom plates) of every pair are labelled on their tracks, so the extracted netlist keeps the schematic's names. The ports are those of the earlier layout.

## Reference window and switches

The reference is specified with a common-mode window of 0.55 to 0.65 V and a differential range VREFP − VREFN of 0 to 0.3 V, so VREFP spans 0.55 to 0.80 V and VREFN 0.40 to 0.65 V. The top plates swing between these levels and VCM, so the ref, cm and sht switches must conduct anywhere from 0.40 to 0.80 V. The worst point of a transmission gate is mid-rail at slow, where both devices have about 0.55 V of gate drive, so all four top-plate families end up with the same size per unit they charge. The ref switches were 0.3/3.6 µm (P side) and 3.0/0.3 µm (N side) for the old narrow bands, and VREFN's reached 60 to 68 kΩ near 0.64 V at slow.

| Family | Wn / Wp, µm | Node band, V | Load | Ron·C / 0.5 ns, typ | slow | fast | hot_low |
|---|---|---|---|---|---|---|---|
| ref, P side | 8 / 12 | 0.55 to 0.80 | 9 units | 0.177 | 0.863 | 0.075 | 0.365 |
| ref, N side | 8 / 12 | 0.40 to 0.65 | 9 units | 0.177 | 0.863 | 0.071 | 0.365 |
| cm | 8 / 12 | 0.40 to 0.80 | 9 units | 0.177 | 0.863 | 0.075 | 0.365 |
| sht | 4 / 6 | 0.40 to 0.80 | 4.5 units | 0.177 | 0.863 | 0.075 | 0.365 |
| bot, str, crs | unchanged | unchanged | 9 units | | | | |

The figures are from benches/tgate_ron.sp on the schematic (`signoff sim signoff/cobwave.toml tgate_ron --corner ...`) with the nominal 13.98 fF unit. With the corner's own unit they become 0.947 at slow, 0.067 at fast and 0.400 at hot_low, so the worst top-plate switch uses 95 percent of the 0.5 ns budget. A 6/12 µm ref switch read 0.988 (1.083 with the corner's unit) at slow, which is why the ref switches are not smaller than cm. The larger ref and sht switches inject more charge and load the weight drivers more than before.

## Floorplan

The grid is 81 columns by 5 rows of units on a pitch of the unit side plus 1.8 µm (4.8 µm for the 3 µm unit), which leaves 0.6 µm of Metal5 around every MIM and 0.6 µm between plates. Every unit is its own instance of one generated cap_cmim cell. The outer columns and rows form a ring of dummy units, and there are no spare columns.

layout/weight_array.tcl reads the unit side and the four unit counts from spice/capacitor_units.txt, the table that tools/weight_array.py reads for the netlist, and `make build/layout/weight_array.gds` redraws the layout when the table changes. Each weight is drawn as a block of whole columns for each side, three units a column, so a block is ceil(w/3) columns wide. With 3, 6, 8 and 9 units, w1 is one column, w2 two, w3 and w4 three, and the 8-unit w3 has one short column of two units whose third place is a dummy joined to the ring. A pair's P block and N block are mirrored about the centre column, so every pair has its centroid at the centre of the array. The blocks are placed from the centre outwards:

| Pair | c4 | a4 | b4 | b3 | c3 | a3 | a2 | b2 | c2 | c1 | a1 | b1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| west half | P | N | P | N | P | N | P | N | P | N | P | N |

The east half mirrors the west half with the sides swapped. A dummy column separates every block from the next, and one sits at the centre, so every block of a weight sees the same neighbours whatever its set.

The kit's cap_cmim has PLUS on the top plate (TopMetal1, through Vmim) and MINUS on Metal5. The schematic lists the bottom-plate (virtual-ground) node first, so the MIM's top plate faces the virtual grounds and the summing nodes carry the smaller plate parasitic. In each column the Metal5 plates are joined into one strip that leaves south on Metal4 under the ring, and the TopMetal1 plates into a strip that leaves north on TopMetal2 over the ring and drops to Metal4 through a via stack beyond it.

## Tracks and switch rows

Every net has its own Metal3 track, 0.4 µm wide on a 0.8 µm pitch. From the grid outwards the south tracks are vcm, tp of the twelve pairs, tn of the twelve pairs in the reverse order, then vcm, vrefp, vcm, vrefn and vcm. The north side is the same with vcmi, bp, bn, vgp and vgn. So every N track has the twins of its P track's neighbours (tp_b4 lies between tp_b3 and tn_b4, and tn_b4 between tp_b4 and tn_b3), and vgp and vgn, vrefp and vrefn each run between two tracks of the still net. The still net's tracks run past the ends of all others and are strapped on Metal4 at both ends, and the switches tap it on its outermost track.

The switches stand in two rows centred under the weights: the five top-plate switches of each pair (ref, cm and sht) south, the six bottom-plate switches (crs, bot and str) north. A switch is a slice with Metal2 risers for its two terminals at its ends and single-finger devices between them on a 1.1 µm pitch, with the fingers of tgate.sp (at most 2 µm, ng = ceil(w/2 µm)). The P and N slices of a family sit side by side, share the gate lines and face each other with their plate terminals, so their bus terminals lie on the outside. The str pair is drawn N first, so that in every group vgp and vgn each face exactly one vcmi riser. Each row has its own n-well with an ntap rail to vdd and a ptap rail to vss.

The switch rows are not mirrored about the centre of the array. To keep the wiring alike anyway, each P track is run on until it covers the mirror image of its N twin's span and the reverse, so twins have equal lengths and equal overlaps with their neighbours. What stays unequal is the length of the Metal4 stubs and Metal2 risers that reach a track, because the P tracks lie nearer the grid than their N twins. This shows up almost only as capacitance to vss (see below).

## Checks

`signoff run signoff/weight_array.toml -j 2` runs DRC (the kit's KLayout deck), LVS (Magic and Netgen), the extraction, the ratio rows at the four locked corners, the area goal and the planted fault. On the last run DRC had zero errors, LVS matched, every ratio row was met and the layout fault was caught. The run ends in SIGNOFF OPEN, because the area goal is missed (44,626 µm² against 30,000 µm²) and listed in signoff/pending. The configuration simulates the project's own extraction with parallel fingers merged (build/extracted_merged/weight_array.spice), which signoff checks against the schematic and Magic's capacitance. tools/merge_fingers.py refuses a flat netlist that stops before its .ends, and reads its own output back to check that the wiring capacitance, the MOSFET width and fingers of each model, the junction area and perimeter of each model on each net and the cap_cmim units are the same as in Magic's netlist. `signoff extract signoff/weight_array.toml` writes build/extracted/weight_array.spice with capacitance only. tgate has no layout of its own and is noted as such, because its devices are drawn inside the array.

## Ratio bench

benches/weight_ratio.sp drives the extracted array from ideal bench sources. Both virtual grounds are held at VCMI by voltage sources, the phases are held so that the transfer path of the selected pair is closed (top plates on the references, bottom plates straight to the virtual grounds), and every other pair holds its top plates at VCM as an unselected pair does. A 100 kHz signal of +1 on VREFP and −1 on VREFN then moves C × 2πf into each virtual ground, where C is the charge the pair delivers per volt of reference step, including its share of the wiring. The switch time constants are under 1 ns, so the error of this small-signal reading is below 1e-6. A run with no pair selected gives the references' own coupling into the virtual grounds (0.11 fF on each side), which is taken off every pair. measure/weight_ratio.py turns the twelve pairs into figures: the ratio error of each weight against 3 : 6 : 8 : 9 within its set and side, the difference of each weight between sets C, A and B, and the signed deviation of sets A and B from set C.

| Figure, extracted layout, no mismatch, last `signoff run` | typ | slow | fast | hot_low |
|---|---|---|---|---|
| unit, fF (cap_cmim and wiring) | 14.351 | 15.699 | 13.003 | 15.704 |
| ratio error w1 P / N, % | −0.22 / −0.27 | −0.19 / −0.25 | −0.24 / −0.30 | −0.19 / −0.26 |
| ratio error w2 P / N, % | −0.011 / −0.015 | −0.009 / −0.014 | −0.012 / −0.017 | −0.009 / −0.015 |
| ratio error w3 P / N, % | 0.016 / 0.025 | 0.014 / 0.024 | 0.017 / 0.028 | 0.013 / 0.024 |
| ratio error w4 P / N, % | 0.065 / 0.079 | 0.058 / 0.073 | 0.071 / 0.087 | 0.057 / 0.074 |
| difference between sets, worst weight and side, % | 0.0130 | 0.0119 | 0.0144 | 0.0117 |

The extracted unit is 2.6 percent above the 13.98 fF of the kit's model at typ, from the wiring between each unit's own top-plate metal and its Metal5 plate. It scales with the units, so the ratios hold. w1 reads low because the columns of a block couple to each other, which adds to w2, w3 and w4 but not to the single column of w1. Every pair delivers about 0.045 fF more on its P side than on its N side once the no-pair run is taken off (typ), the same in every pair, which is why the N ratio errors are a little larger.

## Limits

The rows on the array are the project's own. Two budgets bound them, and the tighter one wins.

The THD budget (Cobwave architecture, Budgets) gives capacitor mismatch between and within the sets −86 dBc at H5 and H7. tools/weight_limits.py runs the ideal charge equations through the integer biquad of spice/biquad.sp. A ratio error common to all three sets adds −101 dBc or less at 0.5 percent on any weight. An error in one set alone leaves a third harmonic that cancellation no longer removes, and 1.2 percent on w4 reaches −86 dBc. THD alone would therefore allow about 1.2 percent.

The h3_cancel row asks for at least 20 dB of improvement of the third harmonic of the weighted input, in dBc, with w4 2 percent high in every set, median over mismatch. tools/weight_limits.py draws the kit's unit mismatch (1 percent over the square root of 9 µm², 0.33 percent a unit, each unit on its own) 2,001 times with a fixed seed:

| Case (model of the weighted input) | Median improvement |
|---|---|
| mismatch alone | 30.0 dB |
| w4 0.1 % high in set A | 28.7 dB |
| w4 0.15 % high in set A | 27.7 dB |
| w4 0.2 % high in set A | 26.0 dB |
| w4 0.5 % high in set A | 19.7 dB |
| w2 0.15 % high in set A | 28.7 dB |
| w1 0.15 % high in set A | 29.6 dB |
| w3 0.5 % high in set A | 29.7 dB |

We allow a systematic difference between sets to cost at most about 3 dB of the 30 dB that mismatch alone leaves, which keeps 7 dB for the model's other errors. That gives 0.15 percent on w4, and the same percentage costs less on the other weights (w3, at 60 degrees, carries no third harmonic). The ratio row can be looser, because an error common to the sets cancels at H3 and reaches THD only through H5 and H7: 0.5 percent keeps it 15 dB under the mismatch line. The mismatch rows hold the spread of the difference between two sets of w4 to the value that keeps the median improvement within the same 3 dB: 0.33 percent a unit gives 0.16 percent for two 9-unit weights, and 3 dB more would be 0.22 percent, so the limit is 0.2 percent. Every-sample limits would be meaningless there, because single samples of the kit's own mismatch reach 0.36 percent.

| Row | Figure | Limit | Worst, extracted |
|---|---|---|---|
| ratio | weight_ratio.ratio_max_pct, every weight, set and side, every corner | ≤ 0.5 % | 0.300 % (fast) |
| set_difference | weight_ratio.set_diff_max_pct, every weight and side, every corner | ≤ 0.15 % | 0.0144 % (fast) |
| set_mismatch_a | weight_ratio.delta_a_w4_p_pct, sigma of 30 fixed-seed samples at typ | ≤ 0.2 % | 0.145 % |
| set_mismatch_b | weight_ratio.delta_b_w4_n_pct, sigma of 30 fixed-seed samples at typ | ≤ 0.2 % | 0.168 % |

## Spread over mismatch

`make ratio-spread` runs the ratio bench on the extracted layout at typ for 30 fixed seeds (`signoff sim ... --samples 30`) and reports each figure's spread with tools/ratio_spread.py, which also puts every sample's differential weights through the cancellation of the weighted input with w4 2 percent high. The last run on this layout gave:

| Figure (extracted layout, typ, 30 samples) | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| ratio_max_pct | 0.459 | 0.130 | 0.251 | 0.725 |
| set_diff_max_pct | 0.432 | 0.120 | 0.245 | 0.829 |
| set_diff_w4_p_pct | 0.170 | 0.087 | 0.032 | 0.372 |
| set_diff_w4_n_pct | 0.196 | 0.094 | 0.033 | 0.427 |
| delta_a_w4_p_pct | 0.008 | 0.145 | −0.371 | 0.253 |
| delta_b_w4_n_pct | −0.001 | 0.168 | −0.335 | 0.258 |

The improvement of the third harmonic with these weights has a median of 30.3 dB and a least value of 19.7 dB over the 30 samples, against a median of 30.0 dB for mismatch alone in the 2,001 draws above. The draws depend on the order of the devices in the extracted netlist, so a new layout gives new samples from the same seeds.

## P and N balance

`signoff extract signoff/weight_array.toml` gives the coupling of every net to every other. Each P net's coupling to each other net was compared with its N twin's coupling to the twin of that net (vgp with vgn, vrefp with vrefn, tp_XX with tn_XX, bp_XX with bn_XX, every other net with itself). The largest differences on the drawn layout are:

| Nets compared | Largest difference | Where |
|---|---|---|
| bottom plates to signal nets | 0.58 fF | bp_b1 to vcmi (2.38 fF) against bn_b1 to vcmi (2.96 fF) |
| top plates to signal nets | 1.16 fF | tp_c2 to vcm (16.02 fF) against tn_c2 to vcm (14.86 fF) |
| bottom plates to vss | 2.16 fF | bp_c1 (11.25 fF) against bn_c1 (9.08 fF) |
| top plates to vss | 4.96 fF | tp_c1 (15.94 fF) against tn_c1 (10.99 fF) |
| each pair's own top to bottom plate wiring | 0.00 fF | every pair |

The vss differences come from the stubs and risers, which are longer to the P tracks because those lie nearer the grid. A plate's capacitance to a supply only shifts the common mode of its charge, so it matters much less for the second harmonic than a coupling to a switched or virtual-ground net. Nothing here makes P and N alike by construction in the strict sense, since the switch rows are not mirrored about the centre of the array. The generator bench of `make run` (`signoff sim benches/records/records.toml tone --corner typ`, this extracted array with the rest of the circuit from its schematic) read THD −85.81 dBc, H2 −106.1 dBc and 0.5123 Vpp at typ, where the earlier layout gave H2 −90.7 dBc.

## Wiring on the shared nets

Extracted wiring capacitance of the shared nets (capacitance only, to every other net):

| Net | This layout | Earlier layout |
|---|---|---|
| vgp | 99.5 fF | 81.1 fF |
| vgn | 93.5 fF | 76.1 fF |
| vrefp | 288.8 fF | 91.4 fF |
| vrefn | 302.1 fF | 89.6 fF |
| vcm | 714.7 fF | 443 fF |
| vcmi | 245.9 fF | 76.3 fF |

The still nets now run beside the buses and on extra tracks, which adds to vcm, vcmi and the references and adds about 18 fF to each virtual ground. vgp still carries 6 fF more than vgn, mostly to vss. The switch junctions come on top of this in the device models, as in the schematic.

## Planted fault

tests/faults/dummy_tie_dropped.patch leaves out the TopVia1 that ties the ring's top plates to vss, a slip that leaves every dummy unit with a floating plate. It is a [[fault]] of signoff/weight_array.toml with `fails = "lvs"`, and LVS catches it on this layout: the layout has one cap_cmim class more than the schematic (25 against 24, parallel ones as one) and one net more.

## Not done

The area goal is missed. The south switch row, with the ref, cm and sht switches of all twelve pairs side by side, is 479 µm wide and sets the width, and the 60 tracks take about 47 µm of the height. Reaching 30,000 µm² needs the top-plate switches in two rows and a grid of taller columns at least, or a floorplan with the switches of every pair centred on the axis of the array, which would also make P and N alike by construction. The generator was run on this layout at typ only (above), so its figures at slow, fast and hot_low and on the mismatch samples are still to be measured. The layout has no LEF, and the extraction has no wire resistance. The kit's antenna deck finds no violation on it (row antenna, doc/blocks/measure.md).
