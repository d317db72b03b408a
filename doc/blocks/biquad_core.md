# Biquad core: layout, extraction and pole

The biquad core holds everything of the Fleischer-Laker biquad except its two OTAs and their CMFBs: the capacitors D, A, C, B and F of both sides, their 24 transmission gates and the six reset switches of both integrators. It is the leaf biquad_core. spice/biquad.sp is now its parent, with the OTAs, the CMFBs, one instance of the leaf and wire-load estimates for the OTA-to-leaf wires, which are not drawn yet. tools/biquad_core.py writes the schematic spice/biquad_core.sp from the unit table spice/capacitor_units.txt, one cap_cmim instance a unit, and layout/biquad_core.tcl draws the layout from the same table with Magic and the kit's generators. `make build/layout/biquad_core.gds` writes the GDS and `make doc/biquad_core_layout.png` the picture below.

![biquad core layout](../biquad_core_layout.png)

The leaf is 642 × 119 µm (biquad_core.area_um2 = 76,505 µm² from signoff's LVS). The capacitor grid runs across the middle, the switches on the input side (outputs, VCM) sit in a row below it and those on the virtual-ground side (virtual grounds, VCMI) in a row above it.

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
| vdd, vss | Metal1 rails of both switch rows, joined west of the grid; vss also ties every dummy |

Every port is labelled on its Metal3 track at the track's west end, and the internal nets (ap_in, ap_vg and so on) are labelled the same way, so the extracted netlist keeps the schematic's names.

## Floorplan

Every unit is one instance of the same 3 × 3 µm cap_cmim cell on a 4.8 µm pitch, with the weight array's plate orientation and unit wiring: the top plate (PLUS, TopMetal1) faces the virtual ground, the Metal5 plates of a column are joined into one strip that leaves south on Metal4, and the TopMetal1 plates into one strip that leaves north on TopMetal2 and drops to Metal4 through a via stack beyond the dummy row. A column holds nine units between a dummy row below and one above, so the grid is 131 columns by 11 rows.

The two groups that set the pole are common-centroid arrays of whole columns. Integrator 2's group (B, C and F) sits in the middle and integrator 1's group (D and A) is split into two halves outside it. The east half of the grid mirrors the west half with P and N swapped, so every capacitor has its centroid at the centre column and the P and N sides are wired alike by construction. Within each half the minor capacitors are spread evenly among the major one, and the columns of each capacitor alternate between P and N.

| Group, west half from the edge inwards | Columns | Full columns of 9 | Partial column |
|---|---|---|---|
| integrator 1: D | 34 | 33 | 8 units |
| integrator 1: A | 13 | 13 | none |
| integrator 2: B | 10 | 9 | 2 units |
| integrator 2: C | 3 | 3 | none |
| integrator 2: F | 1 | 0 | 6 units |

A dummy column closes each group on both sides and one sits at the centre, so each group has its own ring of dummies with the two dummy rows. The places left over in a partial column are dummies joined to the ring. F has a dummy column on either side as well. It is only six units, and without the fence the top plates of the B columns beside it added 0.7 percent to F, which moved Q by 0.55 percent (first run at typ). All 365 dummies have both plates on vss.

Each net has its own Metal3 track, 0.4 µm wide on a 1.2 µm pitch, from its westmost to its eastmost tap. The phase tracks lie outermost, next to the switch rows. The P tracks are nested about a quiet middle track (vcm south, vcmi north) in the reverse order of the N tracks, so each P track has the mirror image of its N track's neighbours. With v1p placed beside outp and v1n beside neither output, v1p took 16 fF from outp against 1.3 fF for v1n.

The switches are slices as in the weight array: Metal2 risers for the two terminals at the ends, single-finger devices of at most 2 µm between them on a 1.1 µm pitch (ng = ceil(w/2 µm), as in spice/tgate.sp), and Metal3 source and drain lines. Each slice takes its two gate lines to the phase tracks on Metal2 risers beyond its end. The P switches run westward from the centre and each N switch is the mirror image of its P switch. The output resets xr1o and xr2o, which join P to N, sit at the centre of the south row. The A switches on the outputs (110/138 µm) take 69 fingers each, so the south row is 430 µm long.

## Checks

`signoff run signoff/biquad_core.toml -j 2` runs DRC (the kit's KLayout deck), LVS (Magic and Netgen), the extraction, the three rows at the four locked corners and the planted fault. The configuration lists weight_array too, with its own layout, because the A row needs the extracted weights' unit, so the run checks the array's DRC and LVS again. The run on commit eaa8ec1 passed every check in about 2 minutes: zero DRC errors, LVS matched (1,136 devices and 22 ports for the core), the extraction holds 4,308 fF of wiring capacitance, and the fault was caught. Magic extracts 710 single-finger MOSFETs where the schematic has the 60 devices of 30 transmission gates, and 1,441 cap_cmim of which 365 are shorted dummies. The generator with the drawn core has not been run.

The planted fault (tests/faults/biquad_core_f_unit.patch) takes one unit of F out of the unit table and out of the netlist written from it. The layout follows the table, so LVS still matches, and the q_error row reads 19.2 to 19.3 percent at every corner.

The configuration also runs the kit's antenna deck on the core (bench and row antenna, doc/blocks/measure.md). On this layout the row fails. Twenty gate polygons in the north row (x from 275.5 to 348.5 µm) break Ant.b from Metal3 up, with cumulative ratios of 244 to 1,043 against 200, which gives 100 items (`signoff sim signoff/biquad_core.toml antenna`). An antenna diode or a hop to a higher metal beside each of these gates is needed.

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

Extracted layout, no mismatch, from the run above. The units are the capacitor's charge divided by the weights' extracted unit.

| Figure | typ | slow | fast | hot_low |
|---|---|---|---|---|
| weights' unit, fF | 14.351 | 15.699 | 13.003 | 15.704 |
| D, units (305 drawn) | 304.28 | 304.34 | 304.20 | 304.34 |
| A, units (117) | 117.06 | 117.06 | 117.07 | 117.06 |
| C, units (27) | 27.041 | 27.038 | 27.046 | 27.038 |
| B, units (83) | 82.798 | 82.815 | 82.776 | 82.815 |
| F, units (6) | 6.0228 | 6.0201 | 6.0254 | 6.0208 |
| f0 error, % | 0.282 | 0.253 | 0.317 | 0.253 |
| Q error, % | −0.295 | −0.261 | −0.327 | −0.273 |
| A against the weights, P / N, % | 0.003 / 0.103 | 0.001 / 0.096 | 0.004 / 0.115 | −0.006 / 0.104 |

D and B read about 0.24 percent below the weights' unit because the P and N columns alternate, and the top plate of one side couples into the bottom plate of the other side's column beside it, which subtracts in the differential path. F and C read slightly above it. The two errors of the pole mostly cancel in the amplitude (−0.04 percent on the charge equations). A trial at fast with the columns of every capacitor in same-side pairs (P, P, N, N) brought f0 and Q to −0.06 and −0.15 percent but raised A to 0.24 percent against the weights, and pairs for D and B alone left Q at +0.51 percent, so the alternating order stays. The charge of every transfer path is the same on P and N to the six digits that the bench prints. A differs between the sides only through the weight array, whose N unit is 0.1 percent below its P unit.

The total capacitance of each internal net is not yet the same on both sides, because the shared horizontal tracks see different neighbours and different numbers of crossing stubs. From the extracted netlist at typ (Magic's wiring capacitance only):

| Net P / N | P, fF | N, fF | P − N, fF |
|---|---|---|---|
| vgp / vgn | 489.0 | 496.2 | −7.2 |
| v1p / v1n | 628.4 | 636.5 | −8.1 |
| vg2p / vg2n | 153.2 | 154.7 | −1.5 |
| outp / outn | 413.4 | 415.5 | −2.1 |
| ap_vg / an_vg | 236.6 | 231.9 | +4.7 |
| fp_in / fn_in | 44.5 | 41.4 | +3.1 |

Most of the difference is capacitance to vss, so it moves the feedback factors and loads of the two sides apart rather than the charge ratios. What it costs in the second harmonic will only show in the generator run on the drawn core.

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

| Row | Figure | Limit | Worst, extracted |
|---|---|---|---|
| f0_error | biquad_core_caps.f0_error_pct, every corner | ±0.35 % | 0.317 % (fast) |
| q_error | biquad_core_caps.q_error_pct, every corner | ±0.35 % | −0.327 % (fast) |
| a_ratio | biquad_core_caps.a_ratio_pct, worse side, every corner | ±0.2 % | 0.115 % (fast) |

The f0 and Q rows pass with little margin at fast, where the MIM is smallest against its wiring.

## The parent on the schematic

With the leaf's schematic in place of the old biquad, the generator bench at typ on the array's schematic (`signoff sim signoff/cobwave.toml generator --corner typ --samples 0 --at fclk=10e6 --schematic`, run gen-sch) reads THD −86.04 dBc, 0.4991 Vpp and H2 −109.4 dBc, against the recorded −86.22 dBc of run generator_schematic. The wire loads of the parent are now only the OTA-to-leaf estimates (20 fF on each virtual ground, 40 fF on each output, where 50 and 100 fF stood for all of the biquad's wiring).
