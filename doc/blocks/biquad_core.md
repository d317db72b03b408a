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
| 31 to 42 | integrator 2's group, B, C and F, four bands of 3 columns |

Integrator 1's west half runs, from the ring inwards, three columns of D_P, a pair A_P A_N, five columns of D_N, a pair A_N A_P and two columns of D_P, and the east half is its mirror image. D takes ten columns a side (305 units in 310 places) and A four (117 in 124), and the spare places at the top of a column are dummies joined to the ring row. The spares come off the columns in mirror pairs, so each capacitor's centroid stays at the group's centre. D_P never stands beside D_N.

A's columns stand in P/N pairs because A is held against the weights' unit. A's bottom plate couples into the top plate of each column beside it, about 0.036 fF for each unit of length. A D of A's own side adds that to A's charge, and the other side's A subtracts it, so each A column sees one of each and the two cancel. In the first compact grid (columns D D A D A D D in four bands), every A column stood between two D columns of its own side, and A read 0.57 to 0.76 percent above the weights' unit.

Integrator 2's group is four bands, P N N P from west to east, and every band is a copy of the same column pattern, so P and N have the same centroid and the same neighbours. A count that does not halve gives its extra unit to the western band of its side. The columns of a band read B, F, C. B fills 27 places of its own column and puts the rest (14 or 15 units) in the foot of the next column, joined to its own on Metal5 and TopMetal1. F takes the top 3 places of that column with dummies below and beside it, because the top plates of B and C reach integrator 2's virtual ground in p1 and next to F's bottom plate they would add to F, which sets Q. C takes the foot of the third column.

The grid keeps the P and N sides of D apart, so the P-to-N coupling that counts twice in the differential mode is small. The extraction gives 1.1 fF from vgp to vgn and 6.5 fF from v1p to v1n, against 143.9 and 166.1 fF on the strip floorplan of the first drawn core. Magic's wiring capacitance on integrator 1's nets, the largest items first:

| Net | Total, fF | Largest items, fF |
|---|---|---|
| vgp | 266.6 | v1n 135.2 (D's own plate wiring), vss 76.6, ap_vg 43.6, ap_in 4.3 |
| vgn | 248.1 | v1p 137.4, vss 55.7, an_vg 43.7, an_in 4.3 |
| v1p | 342.1 | vgn 137.4, vss 112.3, an_in 48.7, cp_in 23.5, v1n 6.5 |
| v1n | 365.6 | vss 138.9, vgp 135.2, ap_in 48.6, cn_in 23.5, v1p 6.5 |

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

### Antenna diodes

Each gate riser carries one kit antenna diode (dantenna, 0.45 × 0.45 µm) in the space under the signal tracks, on a Metal2 spur of the riser. That is 60 diodes, two a switch, and tools/biquad_core.py writes the same diodes into spice/biquad_core.sp, so LVS compares them. The kit's antenna deck reports no items on this layout. Note that the deck judges a whole net, so any diode on a phase track protects every gate on it. The planted fault tests/faults/biquad_core_antenna_diode.patch therefore takes out every diode of one control line (the six p1b gate lines of the north row), and the antenna row then reports those six gates at Metal3 to TopMetal2 (30 items). Taking out one gate line's diode alone leaves the report empty. The diodes are also what stalls integrator 1's settling bench (Limits). A hop to Metal4 beside each gate riser in place of the diodes has not been tried.

## Checks

`signoff run signoff/biquad_core.toml -j 3` runs DRC (the kit's KLayout deck), LVS (Magic and Netgen), the extraction, the own rows at the four locked corners, the antenna deck, the area goal and the two planted faults. The configuration lists weight_array too, with its own layout, because the A row needs the extracted weights' unit, so the run checks the array's DRC and LVS again. The array is still the strip array of the first drawn core.

The figures on this page come from one signoff run of this layout, called run core-final here. In it DRC reports no errors and LVS matches. Magic extracts 710 single-finger MOSFETs where the schematic has the 60 devices of 30 transmission gates, 1,452 cap_cmim of which 376 are shorted dummies, and the 60 antenna diodes. The merged netlist holds 3,284 fF of wiring capacitance in 334 capacitors. `make build/layout/biquad_core.gds build/extracted_merged/biquad_core.spice` draws and extracts the core in about 6 s.

| Planted fault | Patch | Caught by |
|---|---|---|
| one unit of F taken out of the unit table and the netlist written from it, so LVS still matches | tests/faults/biquad_core_f_unit.patch | q_error |
| the antenna diodes of the six p1b gate lines left out of layout and netlist alike | tests/faults/biquad_core_antenna_diode.patch | antenna |

In run core-final the antenna fault was caught (30 items). The F fault could not be judged, because q_error already fails without it. Run core-final ended in SIGNOFF FAIL after 59 minutes (118 CPU-minutes on three jobs), with f0_error, q_error, integrator1_settle, the area goal and the F fault failing. Most of that time was integrator 1's settling bench, which signoff stopped at its time limit (Limits). DRC, LVS and the extraction took about 30 s, and the charge bench and the antenna deck about a minute.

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

Extracted layout, no mismatch, from run core-final. The units are the capacitor's charge divided by the weights' extracted unit, whose strip array is not yet redrawn.

| Figure | typ | slow | fast | hot_low |
|---|---|---|---|---|
| weights' unit, fF | 14.351 | 15.699 | 13.003 | 15.704 |
| D, units (305 drawn) | 306.93 | 306.76 | 307.13 | 306.76 |
| A, units (117) | 117.18 | 117.16 | 117.20 | 117.16 |
| C, units (27) | 27.079 | 27.072 | 27.088 | 27.072 |
| B, units (83) | 83.283 | 83.259 | 83.313 | 83.258 |
| F, units (6) | 6.0590 | 6.0542 | 6.0650 | 6.0542 |
| f0 error, % | −0.330 | −0.307 | −0.359 | −0.307 |
| Q error, % | −0.918 | −0.846 | −1.007 | −0.847 |
| A against the weights, P / N, % | 0.126 / 0.181 | 0.110 / 0.171 | 0.141 / 0.198 | 0.107 / 0.174 |

Every capacitor now reads above the weights' unit, because in the dense grid the columns beside a column are mostly of its own side. A column's bottom plate couples into the top plate of its neighbour, and where both belong to the same capacitor and side, that adds to the capacitor. D, whose columns stand in runs of three to five, reads 0.6 to 0.7 percent high, and B and C about 0.3 to 0.4 percent. A is held near the weights' unit by its P/N pairs (Floorplan). The pole's sensitivities on the charge equations are, for 1 percent more of each capacitor:

| Capacitor | f0 | Q |
|---|---|---|
| A, C | +0.50 % | +0.50 % |
| B | −0.48 % | +0.48 % |
| D | −0.50 % | −0.50 % |
| F | −0.02 % | −0.97 % |

So D's excess alone takes f0 and Q down by about 0.35 percent. Q loses another 1 percent through F, which reads 1.0 to 1.1 percent high. Its own units are clean, but the top plates of C, which join integrator 2's virtual ground in p1, stand beside B's bottom plates: B's foot in F's column on one hand, and the next band's B column on the other. The two sides differ, because beyond its band C_P meets the other side's B once and the ring once, while C_N meets a B of its own side once and of the other side once (F_P 0.58 percent high, F_N 1.5 percent at fast). Both rows are open (below).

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

| Row | Figure | Limit | Worst, extracted (run core-final) |
|---|---|---|---|
| f0_error | biquad_core_caps.f0_error_pct, every corner | ±0.35 % | −0.359 % (fast), open |
| q_error | biquad_core_caps.q_error_pct, every corner | ±0.35 % | −1.007 % (fast), open |
| a_ratio | biquad_core_caps.a_ratio_pct, worse side, every corner | ±0.2 % | 0.198 % (fast) |
| antenna | antenna.antenna_violations, typ | 0 | 0 |
| integrator1_settle | integrator1_settle.end_error_pct, every corner | ±0.08 % | not measured, open |
| goal area | biquad_core.area_um2 | ≤ 41,000 µm² | 46,867 µm², open |

integrator1_settle has no figure on this layout. At slow the bench was still in its transient operating point when signoff's time limit ended it after about 30 minutes, where the strip took 100 to 120 s for the whole run. The antenna diodes cause it. A copy of the slow deck cut to 0.6 clocks ran in 50 s with the 60 diodes taken out of the extracted netlist, and had not left its operating point after 3 minutes with all 60 diodes, or after 4 minutes with one diode on each of the ten phase nets. The diodes are the kit's dantenna subcircuit (three junctions with series resistances of 0.1 to 1.7 MΩ, one of them with no junction capacitance).

f0 misses only at fast, where the MIM is smallest against its wiring, and Q misses at every corner (−0.85 percent at slow). Both come from the same-side coupling between neighbouring columns in D and F (Results). The area misses its goal by 5,900 µm². The grid with its dummy ring is 210.6 × 160.9 µm. The north bundle and switch row add 24.2 µm of height and the south ones 37.5 µm, of which the south row's two tiers of devices take 19.5 µm.

## The parent on the schematic

With the leaf's schematic in place of the old biquad, the generator bench at typ on the array's schematic (`signoff sim signoff/cobwave.toml generator --corner typ --samples 0 --at fclk=10e6 --schematic`, run gen-sch) reads THD −86.04 dBc, 0.4991 Vpp and H2 −109.4 dBc, against the recorded −86.22 dBc of run generator_schematic. The wire loads of the parent are now only the OTA-to-leaf estimates (20 fF on each virtual ground, 40 fF on each output, where 50 and 100 fF stood for all of the biquad's wiring).
