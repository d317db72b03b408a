# Weight array: layout, extraction and ratios

The weight array holds the three sets of sine weights (C, A and B, each w1 to w4 of 3, 6, 8 and 9 units on the P and N sides) and their 132 input switches. It is drawn by layout/weight_array.tcl, a Magic script that places the kit's cap_cmim and sg13_lv_nmos/pmos generator cells and wires them on fixed tracks. `make layout` writes build/layout/weight_array.gds and the picture below (doc/weight_array_layout.png, KLayout in batch mode). The schematic it must match is spice/weight_array.sp, written by tools/weight_array.py.

![weight array layout](../weight_array_layout.png)

The block is 134.0 × 102.2 µm (13,688 µm², weight_array.area_um2), inside the 14,000 µm² that the macro floorplan gives it. The capacitor grid fills the middle. The top-plate tracks run under its south rows, with the two rows of top-plate switches and the reference buses below it, and the bottom-plate tracks, the bottom-plate switches and the virtual-ground buses lie above it. The grid sets the width.

## Ports

| Port | Function |
|---|---|
| vrefp, vrefn, vcm | reference side: top plates in p1, on the Metal3 bus band between the two south switch rows |
| vcmi, vgp, vgn | virtual-ground side: bottom plates, on the Metal3 band north of the bottom-plate switches |
| bot_XX ... crsb_XX | the twelve switch controls of pair XX (c1 to b4), on the Metal1 gate lines of the switch rows |
| vdd, vss | Metal1 rails of the three switch rows, joined on straps west of the grid, and vss also ties the dummy ring, the gap plates and the band shields |

The internal nets tp_XX, tn_XX (top plates) and bp_XX, bn_XX (bottom plates) of every pair are labelled on their tracks, so the extracted netlist keeps the schematic's names. The ports are those of the earlier layout.

## Reference window and switches

The reference is specified with a common-mode window of 0.55 to 0.65 V and a differential range VREFP − VREFN of 0 to 0.3 V, so VREFP spans 0.55 to 0.80 V and VREFN 0.40 to 0.65 V. The top plates swing between these levels and VCM, so the ref, cm and sht switches must conduct anywhere from 0.40 to 0.80 V. The worst point of a transmission gate is mid-rail at slow, where both devices have about 0.55 V of gate drive, so all top-plate families get the same size per unit they charge. The bottom-plate switches only ever see VCMI and the virtual grounds, which sit together, and keep their earlier sizes.

| Family | Wn / Wp, µm | Node band, V | Load | Ron·C / 0.5 ns, typ | slow | fast | hot_low |
|---|---|---|---|---|---|---|---|
| ref, P side | 8 / 12 | 0.55 to 0.80 | 9 units | 0.177 | 0.863 | 0.075 | 0.365 |
| ref, N side | 8 / 12 | 0.40 to 0.65 | 9 units | 0.177 | 0.863 | 0.071 | 0.365 |
| cm | 8 / 12 | 0.40 to 0.80 | 9 units | 0.177 | 0.863 | 0.075 | 0.365 |
| sht | 4 / 6 | 0.40 to 0.80 | 4.5 units | 0.177 | 0.863 | 0.075 | 0.365 |
| bot | 0.9 / 0.3 | VCMI | 9 units | | | | |
| str, crs | 0.8 / 0.3 | VCMI | 9 units | | | | |

The figures are from benches/tgate_ron.sp on the schematic (`signoff sim signoff/cobwave.toml tgate_ron --corner ...`) with the nominal 13.98 fF unit. With the corner's own unit they become 0.947 at slow, 0.067 at fast and 0.400 at hot_low, so the worst top-plate switch uses 95 percent of the 0.5 ns budget. A 6/12 µm ref switch read 0.988 (1.083 with the corner's unit) at slow, which is why the ref switches are not smaller than cm. The switch sizes did not change with the compact floorplan, so these schematic figures still hold. They were not rerun on the extracted array.

## Floorplan

The grid has 27 columns and 11 rows of places on a 4.8 µm pitch (the unit side plus 1.8 µm, which leaves 0.6 µm of Metal5 around every MIM and 0.6 µm between plates). Columns 1 to 12 are the west half and columns 14 to 25 the east half. The outer columns, the centre column 13 and the south row 0 form a dummy ring on vss. Rows 1 to 9 hold the weights, and row 10 holds for every column the exit unit of its north part (below).

Every column of a half holds two parts: a north part, which ends at row 9, and a south part, which starts at row 1. In the west half the north parts are P-side parts and the south parts N-side parts, and the east half repeats the west half's map with P and N exchanged. A set-weight's P side is therefore its north part in the west half and its south part in the east half, in the same map columns, and its N side the other two. P and N of every pair see the same neighbours, shifted by half the array. Each weight is split the same way in every set:

| Weight | Units | North part | South part |
|---|---|---|---|
| w1 | 3 | 2 | 1 |
| w2 | 6 | 3 | 3 |
| w3 | 8 | 4 | 4 |
| w4 | 9 | 4 | 5 |

The places between a column's two parts hold Metal5 and TopMetal1 plates on vss without a MIM, tied down to the south ring on Metal4, so that no plate floats. Every unit is its own instance of one generated cap_cmim cell.

The kit's cap_cmim has PLUS on TopMetal1 (through Vmim) and MINUS on Metal5. The schematic puts the bottom plate, the virtual-ground side, on PLUS, so in this layout the top plates (tp, tn) are the Metal5 plates and the bottom plates (bp, bn) the TopMetal1 plates. Within a part the Metal5 plates are joined into one strip that leaves south on Metal4 to the top-plate band, and the TopMetal1 plates into one strip. A north part's TopMetal1 leaves through the unit in row 10, whose Metal5 is tied to its TopMetal1 so that it is a shorted unit on the bottom-plate net. A south part's TopMetal1 rises on a 2 µm TopMetal2 strip over its own column to a via stack beyond row 10. Both then reach the bottom-plate band on Metal4.

layout/weight_array.tcl reads the unit side and the four unit counts from spice/capacitor_units.txt, the table that tools/weight_array.py reads for the netlist, and `make build/layout/weight_array.gds` redraws the layout when the table changes. The script refuses a map whose sets do not share their centroid, so a new unit table needs a new map.

## Column map

The map of the west half, column 1 first:

| Column | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| north part | c2 | b4 | a3 | a2 | b3 | c3 | c4 | b2 | a1 | c1 | b1 | a4 |
| south part | c3 | b3 | a4 | a3 | b2 | b1 | c4 | c1 | a2 | a1 | b4 | c2 |

The three sets of every weight share one centroid on each side. This matters because a gradient of the MIM's capacitance across the array then moves the three sets of a weight alike, and an error common to the sets cancels at the third harmonic (Limits, below). The north parts of a weight all span the same rows, as do its south parts, so the rows agree by themselves. Along the rows a set-weight with its north part in map column j and its south part in map column k puts its P-side units at n·j + s·(k + 13) on the sum of column numbers, where n and s are the part sizes from the table above, so the map needs n·j + s·k to be the same for the three sets. For w4, set C has both parts in column 7 (4·7 + 5·7 = 63), set A its north part in column 12 and its south part in column 3 (48 + 15), and set B its north part in column 2 and its south part in column 11 (8 + 55). A 4-unit north part with a 5-unit south part leaves w4 very few places. Only ten maps with a shared centroid fit in eight rows, and none of them came within the set_difference row on the summed couplings below, so the grid has nine.

A shared centroid does not make the sets equal by itself. A part's top plate couples about 0.035 fF a row into the bottom plates of the parts in the neighbouring columns, and the bench counts every such coupling into its own side's virtual ground (Ratio bench). The couplings depend on the lengths of the neighbouring parts, and the parts in columns 1 and 12 have a dummy column on one side and lose one neighbour. All 128 maps with a shared centroid in at most nine rows were ranked by these couplings, with a table of them taken from the extraction of sample maps. The best two dozen were drawn and extracted, the labels C, A and B were given to the three places of each weight in the order that made the extracted sets closest, and the map whose sets came closest was kept. The map that the compact floorplan started from, with eight rows, read 0.207 to 0.250 percent between sets and missed the set_difference row (Design failures, Weight array layout).

## Tracks and switch rows

Every band is Metal3 on a 0.6 µm pitch with vss at both edges and between the P group and the N group. The N group lies in the reverse order of the P group, so twins mirror each other about the middle shield and each has the twins of the other's neighbours. Each track runs between its outermost taps, and twins run over the same stretch, the union of both, so they have equal lengths. The top-plate band (tp and tn of the twelve pairs) runs under the southern rows of the grid, the bottom-plate band (bn and bp) above the via stacks north of the grid.

South of the grid the first switch row holds the ref and sht switches of each pair, then comes the bus band (vss, vrefp, vcm, vrefn, vss), then the second row with the cm switches, shifted so that their Metal2 risers pass the first row between two devices. North of the bottom-plate band one row holds the bot, str and crs switches of each pair, and above it the virtual-ground band (vss, vcmi, vss, vgp, vss, vgn, vss), where each virtual ground has vss on both hands. A switch is a transmission gate of the kit's multi-finger devices, NMOS over PMOS, fingers of at most 2 µm as in spice/tgate.sp. The P and N switches of a family stand side by side as copies by translation and share the gate lines that carry the family's control ports. Within str and crs the first device taps vgp and the second vgn, so crs is drawn N first. Each row has its own n-well with an ntap rail to vdd and a ptap rail to vss.

## Checks

`signoff run signoff/weight_array.toml -j 3` runs DRC (the kit's KLayout deck), LVS (Magic and Netgen), the extraction, the ratio rows at the four locked corners, the antenna row, the area goal and the planted fault. On the last run of this layout DRC had zero errors, LVS matched, the extraction matched Magic's capacitance, every row was met, the kit's antenna deck found nothing and the layout fault was caught. The run ended in SIGNOFF PASS. The configuration simulates the project's own extraction with parallel fingers merged (build/extracted_merged/weight_array.spice), which signoff checks against the schematic and Magic's capacitance. tools/merge_fingers.py refuses a flat netlist that stops before its .ends, and reads its own output back to check that the wiring capacitance, the MOSFET width and fingers of each model, the junction area and perimeter of each model on each net and the cap_cmim units are the same as in Magic's netlist. tgate has no layout of its own and is noted as such, because its devices are drawn inside the array.

## Ratio bench

benches/weight_ratio.sp drives the extracted array from ideal bench sources. Both virtual grounds are held at VCMI by voltage sources, the phases are held so that the transfer path of the selected pair is closed (top plates on the references, bottom plates straight to the virtual grounds), and every other pair holds its top plates at VCM as an unselected pair does. A 100 kHz signal of +1 on VREFP and −1 on VREFN then moves C × 2πf into each virtual ground, where C is the charge the pair delivers per volt of reference step, including its share of the wiring. The switch time constants are under 1 ns, so the error of this small-signal reading is below 1e-6. A run with no pair selected gives the references' own coupling into the virtual grounds, which is taken off every pair. measure/weight_ratio.py turns the twelve pairs into figures: the ratio error of each weight against 3 : 6 : 8 : 9 within its set and side, the difference of each weight between sets C, A and B, and the signed deviation of sets A and B from set C.

Because every bottom plate sits on a virtual ground, the P figure of a pair is its units plus the coupling of its tp net into every other bp net and vgp, minus the coupling of its tn net into every bp net and vgp. Summing these terms from the extracted netlist reproduces the bench's differences between sets within about 0.01 fF, which is how the column map was compared.

| Figure, extracted layout, no mismatch, last `signoff run` | typ | slow | fast | hot_low |
|---|---|---|---|---|
| unit, fF (cap_cmim and wiring) | 14.419 | 15.768 | 13.072 | 15.773 |
| ratio error w1 P / N, % | 0.133 / 0.138 | 0.132 / 0.116 | 0.143 / 0.156 | 0.133 / 0.115 |
| ratio error w2 P / N, % | −0.038 / 0.042 | −0.034 / 0.038 | −0.043 / 0.046 | −0.034 / 0.038 |
| ratio error w3 P / N, % | 0.048 / 0.068 | 0.042 / 0.064 | 0.053 / 0.075 | 0.042 / 0.064 |
| ratio error w4 P / N, % | −0.085 / −0.064 | −0.081 / −0.056 | −0.093 / −0.072 | −0.081 / −0.056 |
| difference between sets w1 P / N, % | 0.062 / 0.064 | 0.056 / 0.059 | 0.069 / 0.071 | 0.057 / 0.059 |
| difference between sets w2 P / N, % | 0.116 / 0.051 | 0.106 / 0.046 | 0.128 / 0.056 | 0.106 / 0.046 |
| difference between sets w3 P / N, % | 0.098 / 0.093 | 0.090 / 0.085 | 0.108 / 0.102 | 0.090 / 0.085 |
| difference between sets w4 P / N, % | 0.061 / 0.044 | 0.056 / 0.040 | 0.066 / 0.048 | 0.056 / 0.040 |

The extracted unit is about 3 percent above the 13.98 fF of the kit's model at typ, from the wiring between each unit's own plates. It scales with the units, so the ratios hold. The differences between sets are fixed in femtofarads by the wiring, so they read largest at fast, where the unit is smallest. The worst, w2 on the P side, is 0.128 percent against the row's 0.15 percent.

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
| ratio | weight_ratio.ratio_max_pct, every weight, set and side, every corner | ≤ 0.5 % | 0.156 % (fast) |
| set_difference | weight_ratio.set_diff_max_pct, every weight and side, every corner | ≤ 0.15 % | 0.128 % (fast) |
| set_mismatch_a | weight_ratio.delta_a_w4_p_pct, sigma of 30 fixed-seed samples at typ | ≤ 0.2 % | 0.158 % |
| set_mismatch_b | weight_ratio.delta_b_w4_n_pct, sigma of 30 fixed-seed samples at typ | ≤ 0.2 % | 0.164 % |

## Spread over mismatch

The mismatch rows of the last `signoff run` read a sigma of 0.158 percent for w4 of set A against set C on the P side and 0.164 percent for w4 of set B against set C on the N side, over 30 fixed-seed samples at typ. `make ratio-spread` (the same bench with tools/ratio_spread.py, which also puts every sample through the cancellation of the weighted input with w4 2 percent high) was not run on this layout. The draws depend on the order of the devices in the extracted netlist, so a new layout gives new samples from the same seeds.

## P and N balance

The totals below were summed from the extracted netlist of the last `signoff run`, comparing each P net with its N twin:

| Nets compared | Largest difference |
|---|---|
| a pair's bottom plates, all wiring | 1.04 fF, bp_c1 (54.72 fF) against bn_c1 (53.68 fF) |
| a pair's top plates, all wiring | 1.62 fF, tp_c2 (65.27 fF) against tn_c2 (66.89 fF) |
| virtual grounds, all wiring | 3.2 fF, vgp (63.0 fF) against vgn (66.2 fF) |
| virtual grounds to vcmi | 0.17 fF, vgp (2.58 fF) against vgn (2.41 fF) |

The plates of a pair are close, because the two sides of every pair use the same map columns in the two halves and twin tracks have equal lengths. In the first band order (vss, vcmi, vgp, vss, vgn, vss) vcmi ran beside vgp alone, and vgp coupled 18.0 fF more to vcmi (20.4 against 2.4 fF) while vgn coupled as much more to vss. A vss track between vcmi and vgp took that to 0.17 fF and added 0.6 µm to the height.

## Wiring on the shared nets

Extracted wiring capacitance of the shared nets (capacitance only, to every other net), against the strip layout that came before:

| Net | This layout | Strip layout |
|---|---|---|
| vgp | 63.0 fF | 99.5 fF |
| vgn | 66.2 fF | 93.5 fF |
| vrefp | 97.1 fF | 288.8 fF |
| vrefn | 101.1 fF | 302.1 fF |
| vcm | 140.9 fF | 714.7 fF |
| vcmi | 57.8 fF | 245.9 fF |

The switch junctions come on top of this in the device models, as in the schematic.

## Planted fault

tests/faults/dummy_tie_dropped.patch leaves out the TopVia1 west of the south-west corner that ties the dummy ring's TopMetal1 to its Metal5 on vss, a slip that leaves every unit of the ring with a floating plate. It is a [[fault]] of signoff/weight_array.toml with `fails = "lvs"`, and LVS catches it on this layout: the layout has one cap_cmim class more than the schematic (25 against 24, parallel ones as one) and one net more, the ring's floating plate.

## Not done

The generator has not been run with this layout, so its THD, H2 and settling with the compact array are still to be measured, and the virtual grounds' difference above is open. The differences between sets leave 15 percent of the row at fast, and w2 on the P side is the closest. The layout has no LEF, and the extraction has no wire resistance.
