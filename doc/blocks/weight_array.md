# Weight array: layout, extraction and ratios

The weight array holds the three sets of sine weights (C, A and B, each w1 to w4 of 3, 6, 8 and 9 units on the P and N sides) and their 132 input switches. It is drawn by layout/weight_array.tcl, a Magic script that places the kit's cap_cmim and sg13_lv_nmos/pmos generator cells and wires them on fixed tracks. `make layout` writes build/layout/weight_array.gds and the picture below (doc/weight_array_layout.png, KLayout in batch mode). The schematic it must match is spice/weight_array.sp, written by tools/weight_array.py.

![weight array layout](../weight_array_layout.png)

The block is 639 × 114 µm. The capacitor grid runs across the middle, the top-plate switches and the reference buses sit below it and the bottom-plate switches and the virtual-ground buses above it.

## Ports

| Port | Function |
|---|---|
| vrefp, vrefn, vcm | reference side: top plates in p1, on Metal3 tracks south of the grid |
| vcmi, vgp, vgn | virtual-ground side: bottom plates, on Metal3 tracks north of the grid |
| bot_XX ... crsb_XX | the twelve switch controls of pair XX (c1 to b4), on the Metal1 gate lines of the switch rows |
| vdd, vss | Metal1 rails of both switch rows, joined west of the grid, and vss also ties every dummy unit |

The internal nets tp_XX, tn_XX (top plates) and bp_XX, bn_XX (bottom plates) of every pair are labelled on their tracks, so the extracted netlist keeps the schematic's names.

## Floorplan

The grid is 131 columns by 5 rows of 3 × 3 µm units on a 4.8 µm pitch. Every unit is its own instance of one generated cap_cmim cell. The outer columns and rows form a ring of dummy units. Columns 1 to 26 and 104 to 129 are spare dummies, which leaves room for the two sets of a second cancellation pair (52 columns hold 16 blocks and their separators). Columns 27 to 103 hold the weights.

Each weight is drawn as a block of whole columns for each side, three units a column: w1 is one column, w2 two, w3 and w4 three. The 8-unit w3 has one short column of two units, whose third place is a dummy joined to the ring. A pair's P block and N block are mirrored about column 65, so every pair has its centroid at the centre of the array and a linear gradient cancels in (P + N)/2, which is what the differential circuit sees. The blocks are placed from the centre outwards:

| Pair | c4 | a4 | b4 | b3 | c3 | a3 | a2 | b2 | c2 | c1 | a1 | b1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| west half | P | N | P | N | P | N | P | N | P | N | P | N |
| columns west of centre | 62–64 | 58–60 | 54–56 | 50–52 | 46–48 | 42–44 | 39–40 | 36–37 | 33–34 | 31 | 29 | 27 |

The east half mirrors the west half with the sides swapped (c4 N in columns 66 to 68, and so on). A dummy column separates every block from the next, and one sits at the centre. Without them, a block's top plates coupled into the bottom plates of the block beside it by about 0.1 fF a column, and because the neighbours of set C's w4 differ from those of set B's, the sets differed by up to 0.31 percent. With the separators, every block of a weight sees the same neighbours whatever its set.

The kit's cap_cmim has PLUS on the top plate (TopMetal1, through Vmim) and MINUS on Metal5, and Magic extracts the top plate first. The schematic lists the bottom-plate (virtual-ground) node first, so the top plate faces the virtual grounds and the summing nodes carry the smaller plate parasitic. The layout follows it and LVS matches, so tools/weight_array.py and spice/weight_array.sp are unchanged. In each column the Metal5 plates of the units are joined into one strip that leaves south on Metal4 under the ring, and the TopMetal1 plates are joined into a strip that leaves north on TopMetal2 over the ring and drops to Metal4 through a via stack beyond it. Keeping the reference side south and the virtual-ground side north means that no top-plate wire runs beside another pair's bottom-plate wire outside the grid.

Each net has its own Metal3 track, 0.4 µm wide on a 1.2 µm pitch, from its westmost to its eastmost tap. The P tracks of all pairs sit together, then the N tracks, and vcmi lies between vgp and vgn, so few neighbouring tracks end up on opposite virtual grounds in p2. The switches stand in two rows centred under the weights: the five top-plate switches of each pair (ref, cm and sht) south, the six bottom-plate switches (bot, str and crs) north. A pair's two bottom-plate tracks run from its P and N blocks to its switches, so their sum is fixed, and the order of the pairs in the rows gives the P and N tracks the same total length. A switch is a slice with Metal2 risers for its two terminals at its ends and single-finger devices between them on a 1.1 µm pitch, with the fingers of tgate.sp (at most 2 µm, ng = ceil(w/2 µm)). The two switches of a pair that share a control also share its gate lines. Each row has its own n-well with an ntap rail to vdd and a ptap rail to vss.

## Checks

`signoff run signoff/weight_array.toml` runs DRC (the kit's KLayout deck), LVS (Magic and Netgen), the extraction, the ratio rows at the four locked corners and the planted fault. The last run passed every check in 2 minutes with `-j 2`: zero DRC errors, LVS matched uniquely (156 active units, 304 dummies shorted to vss, 528 single-finger MOSFETs merged into the 264 devices of the schematic), and the layout fault was caught. `signoff extract signoff/weight_array.toml` writes build/extracted/weight_array.spice with capacitance only. tgate has no layout of its own and is noted as such, because its devices are drawn inside the array.

## Ratio bench

benches/weight_ratio.sp drives the extracted array from ideal bench sources. Both virtual grounds are held at VCMI by voltage sources, the phases are held so that the transfer path of the selected pair is closed (top plates on the references, bottom plates straight to the virtual grounds), and every other pair holds its top plates at VCM as an unselected pair does. A 100 kHz signal of +1 on VREFP and −1 on VREFN then moves C × 2πf into each virtual ground, where C is the charge the pair delivers per volt of reference step, including its share of the wiring. The switch time constants are under 1 ns, so the error of this small-signal reading is below 1e-6. A run with no pair selected gives the references' own coupling into the virtual grounds (0.27 fF), which is taken off every pair. measure/weight_ratio.py turns the twelve pairs into figures: the ratio error of each weight against 3 : 6 : 8 : 9 within its set and side, the difference of each weight between sets C, A and B, and the signed deviation of sets A and B from set C.

| Figure, extracted layout, no mismatch | typ | slow | fast | hot_low |
|---|---|---|---|---|
| unit, fF (cap_cmim and wiring) | 14.351 | 15.699 | 13.003 | 15.704 |
| ratio error w1 P / N, % | −0.18 / −0.30 | −0.16 / −0.28 | −0.20 / −0.34 | −0.15 / −0.29 |
| ratio error w2 P / N, % | −0.009 / −0.017 | −0.008 / −0.016 | −0.010 / −0.019 | −0.008 / −0.017 |
| ratio error w3 P / N, % | 0.012 / 0.030 | 0.011 / 0.028 | 0.013 / 0.033 | 0.009 / 0.029 |
| ratio error w4 P / N, % | 0.057 / 0.086 | 0.052 / 0.080 | 0.063 / 0.096 | 0.049 / 0.082 |
| difference between sets, worst weight and side, % | 0.0112 | 0.0102 | 0.0122 | 0.0101 |

The extracted unit is 2.6 percent above the 13.98 fF of the kit's model at typ. Magic adds about 0.34 fF a unit of wiring between each unit's own top-plate metal (the TopMetal1 contact and strip, and the TopMetal2 strip) and its Metal5 plate, on top of the model's 40 aF/µm edge term. It scales with the units, so the ratios hold, but the weights grow against the biquad's capacitors, which are still simulated from the schematic. The ratio errors are the same in every set. w1 reads low because the columns of a block couple to each other, which adds to w2, w3 and w4 but not to the single column of w1. The N side reads lower than the P side because the switches give every P side about 0.09 fF more than its N side (the schematic shows the same 0.09 fF), which weighs most on w1.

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
| ratio | weight_ratio.ratio_max_pct, every weight, set and side, every corner | ≤ 0.5 % | 0.338 % (fast) |
| set_difference | weight_ratio.set_diff_max_pct, every weight and side, every corner | ≤ 0.15 % | 0.0122 % (fast) |
| set_mismatch_a | weight_ratio.delta_a_w4_p_pct, sigma of 30 fixed-seed samples at typ | ≤ 0.2 % | 0.133 % |
| set_mismatch_b | weight_ratio.delta_b_w4_n_pct, sigma of 30 fixed-seed samples at typ | ≤ 0.2 % | 0.141 % |

## Spread over mismatch

`make ratio-spread` runs the ratio bench on the extracted layout at typ for 30 fixed seeds (`signoff sim ... --samples 30`) and reports each figure's spread with tools/ratio_spread.py, which also puts every sample's differential weights through the cancellation of the weighted input with w4 2 percent high. The last run gave:

| Figure (extracted layout, typ, 30 samples) | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| ratio_max_pct | 0.487 | 0.143 | 0.222 | 0.742 |
| set_diff_max_pct | 0.450 | 0.121 | 0.253 | 0.794 |
| set_diff_w4_p_pct | 0.178 | 0.089 | 0.031 | 0.359 |
| set_diff_w4_n_pct | 0.173 | 0.097 | 0.010 | 0.406 |
| delta_a_w4_p_pct | 0.048 | 0.133 | −0.225 | 0.316 |
| delta_b_w4_n_pct | −0.023 | 0.141 | −0.298 | 0.254 |

The improvement of the third harmonic with these weights has a median of 30.7 dB and a least value of 23.7 dB over the 30 samples, against a median of 30.0 dB for mismatch alone in the 2,001 draws above. With the bottom-plate switch to VCMI widened to 0.9 µm the same seeds gave other samples than on the earlier layout (median 30.3 dB, sigmas 0.154 and 0.151 percent). Why the draws moved was not traced.

## Wiring on the shared nets

Extracted wiring capacitance (capacitance only, typ, to every other net) of the shared nets, beside the estimates that the schematic carried before the generator simulated the drawn array:

| Net | Extracted | Earlier estimate |
|---|---|---|
| vgp | 81.1 fF | 40 fF |
| vgn | 76.1 fF | 40 fF |
| vrefp | 91.4 fF | 60 fF |
| vrefn | 89.6 fF | 60 fF |
| vcm | 443 fF | 80 fF |
| vcmi | 76.3 fF | 80 fF |

In p2 every pair's bottom plates join a virtual ground, so the virtual ground also carries the bottom-plate wiring of the twelve pairs on its side. With every pair straight that is 363 fF on vgp and 329 fF on vgn, not counting the coupling from each pair's own top plate, which is part of its weight. The P side carries 34 fF more. About 13 fF of it comes from the switch row, where the bottom-plate riser of each P-side bot switch stands beside the vcmi riser of its N twin, and the rest has not been traced. The switch junctions come on top of this in the device models, as in the schematic. vcm carries the 24 largest switches and their risers. Within each pair the two bottom-plate tracks still differ by 14 to 160 µm, and together with a small P/N imbalance of the gate lines' couplings this is what makes the drawn array's second harmonic (datasheet, What the circuit adds).

## Planted fault

tests/faults/dummy_tie_dropped.patch leaves out the TopVia1 that ties the ring's top plates to vss, a slip that leaves every dummy unit with a floating plate. It is a [[fault]] of signoff/weight_array.toml with `fails = "lvs"`, and LVS catches it: the layout has one cap_cmim class more than the schematic and one net more.

## Not done

The generator configuration simulates this extracted array at every corner. The layout has no LEF and no antenna check, and the extraction has no wire resistance.
