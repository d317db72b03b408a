# Biquad core: layout, extraction and pole

The biquad core holds everything of the Fleischer-Laker biquad except its two OTAs and their CMFBs: the capacitors D, A, C, B and F of both sides, their 24 transmission gates and the six reset switches of both integrators. It is the leaf biquad_core. spice/biquad.sp is now its parent, with the OTAs, the CMFBs, one instance of the leaf and wire-load estimates for the OTA-to-leaf wires, which are not drawn yet. tools/biquad_core.py writes the schematic spice/biquad_core.sp from the unit table spice/capacitor_units.txt, one cap_cmim instance a unit, and layout/biquad_core.tcl draws the layout from the same table with Magic and the kit's generators. `make build/layout/biquad_core.gds` writes the GDS and `make doc/biquad_core_layout.png` the picture below.

![biquad core layout](../biquad_core_layout.png)

The leaf is 210.6 × 222.5 µm (biquad_core.area_um2 = 46,867 µm² from signoff's LVS), against the 41,000 µm² that the macro's floorplan sum allows it. The capacitor grid fills the middle, the switches on the virtual-ground side (virtual grounds, VCMI) sit in a row on the north edge, which faces the OTAs, and those on the input side (outputs, VCM) in a row on the south edge.

## Ports

| Port | Function |
|---|---|
| vgp, vgn | virtual grounds of integrator 1: top plates of D, A through its p2 switches, reset to vcmi |
| v1p, v1n | outputs of integrator 1: bottom plates of D, sampled by C in p2, shorted by the reset |
| vg2p, vg2n | virtual grounds of integrator 2: top plates of B, C and F through their p1 switches |
| outp, outn | outputs of integrator 2: bottom plates of B, sampled by A in p2 and by F in p1 |
| p1, p1b, p2, p2b | phases of the virtual-ground switches, on Metal3 tracks north of the grid |
| p1d, p1db, p2d, p2db | delayed phases of the input-side switches, on Metal3 tracks south of the grid |
| rst, rstb | reset, on a track of each row, joined west of the grid on Metal4 |
| vcm, vcmi | input-side and virtual-ground-side common modes |
| vdd, vss | Metal1 rails of both switch rows, joined east of the grid; vss also ties every dummy and shield |

Every port is labelled on its Metal3 track at the track's west end, and the internal nets (ap_in, ap_vg and so on) are labelled the same way, so the extracted netlist keeps the schematic's names.

## Floorplan

Every unit is one instance of the same 3 × 3 µm cap_cmim cell on a 4.8 µm pitch, with the weight array's plate orientation and unit wiring, so that A's unit equals the weights' unit. The Metal5 plates (bottom plates) of a run of units in a column are joined into one strip that leaves south on Metal4, and the TopMetal1 plates (top plates) into one strip that leaves north on TopMetal2 and drops to Metal3 through a via stack beyond the dummy row. The script reads the unit's size and every count from spice/capacitor_units.txt.

The grid is 44 columns by 33 rows. Rows 0 and 32 and columns 0, 29, 30 and 43 are dummies, so each integrator's group has its own ring. Every dummy has both plates on vss.

| Columns | Contents |
|---|---|
| 0, 29, 30, 43 | dummy ring columns |
| 1 to 28 | integrator 1's group, D with A, mirrored about its centre |
| 31 to 42 | integrator 2's group, B below a dummy row, C and F above it |

Integrator 1's west half runs, from the ring inwards, three columns of D_P, a pair A_P A_N, five columns of D_N, a pair A_N A_P and two columns of D_P, and the east half is its mirror image. D takes ten columns a side (305 units in 310 places) and A four (117 in 124), and the spare places at the top of a column are dummies joined to the ring row. The spares come off the columns in mirror pairs, so each capacitor's centroid stays at the group's centre. D_P never stands beside D_N.

A's columns stand in P/N pairs because A is held against the weights' unit. A's bottom plate couples into the top plate of each column beside it, about 0.036 fF for each unit of length. A D of A's own side adds that to A's charge, and the other side's A subtracts it, so each A column sees one of each and the two cancel. In the first compact grid (columns D D A D A D D in four bands), every A column stood between two D columns of its own side, and A read 0.57 to 0.76 percent above the weights' unit.

Integrator 2's group is split by a dummy row (row 15) that runs from ring to ring. B fills the 14 rows below it, one side a column, in the order P N P N N N P P P N P N from column 31 to 42. The N columns are the P columns mirrored about the group's centre, and both sides' columns average to that centre. The spare place of each side is at the top of column 37 (P) and its mirror image, column 36 (N), which leaves the centroids of B_P and B_N 0.06 µm apart. Every column of B takes its bottom plate south on its own Metal4 foot. Each side's top plates are joined by a TopMetal2 strap across B (P at row 7, N at row 8), which runs on to a ring column and climbs over it to the north via stacks, P over column 30 and N over column 43. Each strap stops at its farthest column of B, so the two never cross. Above the dummy row:

| Columns | Rows 16 to 31 |
|---|---|
| 31, 42 | C_P, 14 and 13 units from row 16 up |
| 33, 40 | C_N, 14 and 13 units from row 16 up |
| 32, 34, 39, 41 | dummies |
| 35, 38 | F_N, 3 units at the top (35) and 3 units four rows lower (38) |
| 36, 37 | F_P, 3 units four rows down (36) and at the top (37) |

The reason is the charge that reaches integrator 2's virtual ground in p1. The top plates of C and F join vg2p or vg2n in p1, and in that phase B's bottom plates and F's own bottom plate carry the outputs. A top plate of C or F beside either moves charge as F does, and F is only 84 fF, so 1 fF of such coupling is 1.2 percent of F and about 1.2 percent of Q. In this floorplan no top plate of C or F stands beside a bottom plate of B: the dummy row lies between them, and C and F stand between dummies or beside the ring. F's runs are staggered in height, so no two of them stand side by side, and no riser of C runs past them. The extraction gives no coupling from cp_vg, cn_vg, fp_vg or fn_vg to outp or outn, where the band floorplan had 0.7 to 1.9 fF.

B's column order is set by the same coupling as A's pairs. B always joins vg2p or vg2n, so a column's top plate takes charge from the bottom plate beside it. A column of B's own side adds that to B, and one of the other side takes it off. In the order above, B_P and B_N each have two edges between columns of their own, and the two sides meet at seven, where B in blocks had nine edges within a side and two between the sides. The P/N edges cost wiring between the sides, which counts twice in the differential load of integrator 2 but moves no charge: 34.0 fF from vg2p to vg2n and 46.1 fF from outp to outn, against 11.9 and 17.0 fF with B in blocks. Both sides carry the same wiring (vg2p 122.3 fF and vg2n 121.9 fF in all, outp 299.5 fF and outn 299.9 fF).

The grid keeps the P and N sides of D apart, so the P-to-N coupling that counts twice in the differential mode is small. The extraction gives 1.4 fF from vgp to vgn and 6.5 fF from v1p to v1n, against 143.9 and 166.1 fF on the strip floorplan of the first drawn core. Magic's wiring capacitance on integrator 1's nets, the largest items first:

| Net | Total, fF | Largest items, fF |
|---|---|---|
| vgp | 265.4 | v1n 135.2 (D's own plate wiring), vss 76.4, ap_vg 43.6, ap_in 4.3 |
| vgn | 246.7 | v1p 137.4, vss 55.9, an_vg 43.7, an_in 4.3 |
| v1p | 340.4 | vgn 137.4, vss 112.5, an_in 48.7, cp_in 23.5, v1n 6.5 |
| v1n | 365.0 | vss 139.3, vgp 135.2, ap_in 48.6, cn_in 23.5, v1p 6.5 |

About 0.39 fF a unit of each net's total is the capacitor's own plate wiring (for example vgp to v1n), which belongs to the ratios. The capacitance to vss is not yet the same on both sides (21 fF more on vgp than on vgn, 27 fF more on v1n than on v1p), because the tracks of the two sides see different neighbours at the ends of the bundles.

## Tracks

Every net has its own Metal3 track, 0.3 µm wide on a 0.7 µm pitch, from its westmost to its eastmost tap, and a vss shield lies between every two signal tracks and at both edges of the bundle. A level carries one of integrator 1's nets west of the groups' boundary and one of integrator 2's east of it. The top-plate nets (virtual grounds, VCMI and the phases of the virtual-ground switches) are on the north bundle, and the bottom-plate nets (integrator outputs, VCM and the delayed phases) on the south bundle. Integrator 1's virtual grounds and integrator 2's outputs therefore never share a bundle, and the extraction gives 0 fF between vgp or vgn and outp or outn (design review finding 73). Every P track is run on to the span of its N twin and the reverse, so both have the same length.

## Switches

A switch is one slice: a multi-finger NMOS and PMOS with shared diffusion on a 0.51 µm finger pitch and fingers of at most 2 µm (ng = ceil(w / 2 µm), as in spice/tgate.sp). Sources and drains rise on Metal2 to two Metal3 lines below each device, and a Metal2 riser at either end takes them to the tracks. The gates leave on Metal1 to two risers at the slice's east end, which climb to the phase tracks. Every slice is drawn the same way round, so the P and N slices are translations of each other, and P and N slices alternate along the row. The south row has two tiers of each device type, because the A switches on the outputs (110/138 µm, 55 and 69 fingers) would not fit one line.

| Row | Slices, west group | Slices, east group |
|---|---|---|
| north | A's virtual-ground switches (xsa3, xsa4), integrator 1's reset (xr1p, xr1n), centred under integrator 1's group | C's and F's virtual-ground switches, integrator 2's reset, centred under integrator 2's group |
| south | A's input switches (xsa1, xsa2) and the output reset xr1o, centred under integrator 1's group | xr2o and the input switches of F and C, ending 0.6 µm west of the vss riser at the east edge |

The reset controls rst and rstb serve both rows and are joined on Metal4 under the west ring column. vdd and vss are joined on Metal4 east of the grid, where vss also ties the ring and every shield.

### Antenna protection

Every gate riser reaches its phase track through a hop to Metal4. The Metal2 riser ends on a short Metal3 stub between the bundle and the devices, a Via3 takes it to a Metal4 jumper that crosses the bundle, and a second Via3 drops onto the Metal3 track. The kit's antenna deck counts the metal layer by layer, each layer with the connections made up to that layer, so a gate sees only its own stub at Metal3, and the long track joins it only once Metal4 is made, when only the jumpers count. The deck reports no items on this layout, with no diode in the leaf.

The planted fault tests/faults/biquad_core_antenna_hop.patch takes the six p1b gate risers of the north row straight to their Metal3 track, as the strip floorplan did. The netlist does not change, so LVS still matches, and the antenna row reports the six gates at every layer from Metal3 to TopMetal2 (30 items).

## Checks

`signoff run signoff/biquad_core.toml -j 3` runs DRC (the kit's KLayout deck), LVS (Magic and Netgen), the extraction, the own rows at the four locked corners, the antenna deck, the area goal and the two planted faults. The configuration lists weight_array too, with its own layout, because the A row needs the extracted weights' unit, so the run checks the array's DRC and LVS again. The array is still the strip array of the first drawn core.

The figures on this page come from one signoff run of this layout, called run core-strap here. In it DRC reports no errors and LVS matches. Magic extracts 710 single-finger MOSFETs where the schematic has the 60 devices of 30 transmission gates, and 1,452 cap_cmim of which 376 are shorted dummies. The merged netlist holds 3,231 fF of wiring capacitance in 338 capacitors. `make build/layout/biquad_core.gds build/extracted_merged/biquad_core.spice` draws and extracts the core in about 5 s.

| Planted fault | Patch | Caught by |
|---|---|---|
| one unit of F taken out of the unit table and the netlist written from it, so LVS still matches | tests/faults/biquad_core_f_unit.patch | q_error |
| the six p1b gate risers taken straight to their Metal3 track, without the Metal4 hop | tests/faults/biquad_core_antenna_hop.patch | antenna |

In run core-strap both faults were caught: the antenna row read 30 items and q_error +19.76 to +19.78 percent. Run core-strap ended in SIGNOFF FAIL with integrator1_settle and the area goal failing, and with the pending row of the antenna check, which nothing fails any more. The own rows took 5.5 minutes on three jobs, most of it integrator 1's settling bench, DRC, LVS and the extraction about 25 s, and the two faults 22 s.

## Charge bench

benches/biquad_core_caps.sp drives the extracted core from ideal bench sources, in the manner of the weight array's ratio bench. The four virtual grounds are held at VCMI by voltage sources, whose currents give the charge, and the integrator outputs are held at VCM and carry a 100 kHz signal of +1 on the P node and −1 on the N node. The phases are held at DC so that one transfer path is closed in each run:

| Run | Phases high | Signal on | Read on | Gives |
|---|---|---|---|---|
| 1 | p2, p2d | outp, outn | vgp, vgn and vg2p, vg2n | A, and B with F in reset |
| 2 | p2, p2d | v1p, v1n | vgp, vgn | D |
| 3 | p2d, p1 | v1p, v1n | vg2p, vg2n | C from its sampled plate to integrator 2 |
| 4 | p1, p1d | outp, outn | vg2p, vg2n | B with F, so F is run 4 less run 1 |

The same deck holds the extracted weight array with every pair selected and with none, as in its ratio bench, which gives the weights' mean unit. measure/biquad_core.py puts the mean of P and N of each capacitor into the charge equations of tools/biquad_design.py (design_pole) and prints the pole's ω0T and Q against the design targets (ω0T = 2π/18, Q = 5), and A against 117 of the weights' units for each side.

## Results

Extracted layout, no mismatch, from run core-strap. The units are the capacitor's charge divided by the weights' extracted unit, whose strip array is not yet redrawn.

| Figure | typ | slow | fast | hot_low |
|---|---|---|---|---|
| weights' unit, fF | 14.351 | 15.699 | 13.003 | 15.704 |
| D, units (305 drawn) | 306.93 | 306.76 | 307.13 | 306.76 |
| A, units (117) | 117.18 | 117.16 | 117.20 | 117.16 |
| C, units (27) | 27.023 | 27.021 | 27.025 | 27.021 |
| B, units (83) | 82.978 | 82.980 | 82.975 | 82.979 |
| F, units (6) | 5.9844 | 5.9857 | 5.9835 | 5.9861 |
| f0 error, % | −0.236 | −0.220 | −0.254 | −0.220 |
| Q error, % | +0.014 | +0.011 | +0.007 | +0.005 |
| A against the weights, P / N, % | 0.126 / 0.181 | 0.110 / 0.171 | 0.141 / 0.198 | 0.107 / 0.174 |

A column's bottom plate couples into the top plate of its neighbour, and where both belong to the same capacitor and side, that adds to the capacitor. A long run also carries more of its own plate wiring per unit than the weights' runs of 3 to 9 units. D, in columns of 31 units that stand in runs of three to five, reads 0.6 to 0.7 percent high. B, whose columns mostly stand beside the other side's (Floorplan), reads 0.03 percent low, where it read 0.43 to 0.52 percent high in blocks of three and six columns. C, between dummies and beside the ring, reads 0.08 to 0.09 percent high. F, in runs of 3, reads 0.2 percent low. A is held near the weights' unit by its P/N pairs (Floorplan). The pole's sensitivities on the charge equations are, for 1 percent more of each capacitor:

| Capacitor | f0 | Q |
|---|---|---|
| A, C | +0.50 % | +0.50 % |
| B | −0.48 % | +0.48 % |
| D | −0.50 % | −0.50 % |
| F | −0.02 % | −0.97 % |

So D's excess takes f0 and Q down by about 0.35 percent. B, which used to take f0 down by another 0.25 percent and Q up by as much, now moves neither by more than 0.02 percent. f0 reads −0.22 to −0.25 percent and Q +0.005 to +0.014 percent, within their rows at every corner. Only B and F move f0 and Q apart, so D's remaining excess leaves f0 about a quarter of a percent low. Lowering D moves both together (Design failures, Biquad core layout).

## Limits

The rows are the project's own. The amplitude budget (Cobwave architecture, Budgets) gives 1 percent of the ±5 percent fundamental row to extracted parasitics, and the core's three errors share it. The costs come from the ideal charge equations of tools/biquad_design.py with C and F trimmed to move ω0 and Q independently. A positive THD change is a higher THD.

| Error | Amplitude | THD change |
|---|---|---|
| f0 +0.35 % / −0.35 % | +0.31 % / −0.43 % | +0.04 / −0.03 dB |
| Q +0.35 % / −0.35 % | +0.35 % / −0.35 % | −0.03 / +0.03 dB |
| A against the weights, at a fixed pole, +0.2 % | −0.2 % | none |
| one unit more in D (f0 and Q −0.17 %) | −0.35 % | none |
| one unit less in C (f0 and Q −1.9 %) | −5.5 % | +0.14 dB |
| one unit less in F (Q +19.7 %) | +20 % | −1.5 dB |

The detuning makes the amplitude fall faster for a low f0 than it rises for a high one. The limits are 0.35 percent on f0, 0.35 percent on Q and 0.2 percent on A, which together cost at most 0.43 + 0.35 + 0.2 = 0.98 percent of amplitude in the worst signs. THD moves by less than 0.1 dB at any of them, so the amplitude sets every limit. A single unit of D moves the pole by only 0.17 percent and would pass. That is why the planted fault takes a unit out of F.

| Row | Figure | Limit | Worst, extracted (run core-strap) |
|---|---|---|---|
| f0_error | biquad_core_caps.f0_error_pct, every corner | ±0.35 % | −0.254 % (fast) |
| q_error | biquad_core_caps.q_error_pct, every corner | ±0.35 % | +0.014 % (typ) |
| a_ratio | biquad_core_caps.a_ratio_pct, worse side, every corner | ±0.2 % | 0.198 % (fast) |
| antenna | antenna.antenna_violations, typ | 0 | 0 |
| integrator1_settle | integrator1_settle.end_error_pct, every corner | ±0.08 % | −0.125 % (slow), open |
| goal area | biquad_core.area_um2 | ≤ 41,000 µm² | 46,867 µm², open |

Without the antenna diodes the settling bench runs to its end again. In run core-strap it read −0.019, −0.125, −0.007 and −0.030 percent at typ, slow, fast and hot_low, so it misses only at slow. B's column order took it from −0.117 to −0.125 percent at slow. signoff does not judge the row in this configuration, because the switches have no layout of their own (tgate), and reports the figure as from the schematic.

f0 is lowest at fast, where the MIM is smallest against its wiring. The area misses its goal by 5,900 µm². The grid with its dummy ring is 210.6 × 160.9 µm. The north bundle and switch row add 24.2 µm of height and the south ones 37.5 µm, of which the south row's two tiers of devices take 19.5 µm.

## The parent on the schematic

With the leaf's schematic in place of the old biquad, the generator bench at typ on the array's schematic (`signoff sim signoff/cobwave.toml generator --corner typ --samples 0 --at fclk=10e6 --schematic`, run gen-sch) reads THD −86.04 dBc, 0.4991 Vpp and H2 −109.4 dBc, against the recorded −86.22 dBc of run generator_schematic. The wire loads of the parent are now only the OTA-to-leaf estimates (20 fF on each virtual ground, 40 fF on each output, where 50 and 100 fF stood for all of the biquad's wiring).
