# Macro floorplan

The whole generator is to fit in 0.08 mm² (80,000 µm²), a rectangle of 320 × 250 µm with its supply ring inside the outline. This page sums the blocks before the capacitor leaves are drawn again, and sets their area goals from what is left. Only the two capacitor leaves are drawn so far. Every other figure below is an estimate, and the table says what it rests on.

## Area sum

| Block | Area, µm² | Basis |
|---|---|---|
| biquad core | 41,000 | goal of signoff/biquad_core.toml: 1,076 units on a 4.8 µm pitch (24,800 µm²), dummy rings, two switch rows, tracks |
| weight array | 14,000 | goal of signoff/weight_array.toml: 156 units with a ring of dummies (5,000 µm²), 132 switches, tracks |
| sequencer | 5,500 | 3,168 µm² of standard cells (flow report) at 65 percent utilisation, with its pins |
| OTAs with their CMFBs | 3,600 | two stages of about 1,800 µm² each, estimate |
| bias without its decouplers | 1,500 | constant-gm core and four rppd resistors of 28 to 92 µm, estimate |
| VCM and VCMI decouplers | 3,000 | 2 × 9.7 pF as PMOS capacitors, at 15.4 fF/µm² of gate oxide (tox 2.24 nm) and 65 percent of it used |
| weight drivers | 1,500 | twelve drivers of 38 transistors, estimate |
| clock generator | 600 | estimate |
| reset buffer | 200 | estimate |
| supply ring and channels | 9,100 | a 5 µm ring along the 1,140 µm perimeter (5,700 µm²) and channels between blocks |
| Total | 80,000 | |

Two changes close the sum. The sequencer's routed block is 134 × 134 µm (17,956 µm²) today, because the flow places its cells at 30 percent utilisation to keep the detailed router fast (doc/blocks/flow.md). In the macro it is placed at 65 percent, which saves about 12,500 µm². The bias's decouplers are two 9.7 pF MIM capacitors of 6,400 µm² each (about 13,600 µm² with their margins). As PMOS capacitors with the gate on VCM or VCMI and the channel on VDD they take about 3,000 µm². VCMI leaves 0.84 V of gate drive at 1.14 V, so the PMOS is well inverted there. VCM leaves only 0.54 V at 1.14 V, close to the threshold at slow, so its capacitance must be taken from an .ac bench at every corner when the bias is drawn. The capacitor leaves together get what is left, 55,000 µm², against 121,131 µm² for the strip floorplan of the first drawn core.

Neither change is made yet. The flow still runs at 30 percent, and the bias still carries its MIM decouplers in spice/bias.sp.

## Placement

```
 y=250 ┌──────────────────────────────────────────────────────────────┐
       │ ring                                                         │
       │  bias, decouplers   │ OTA1 + CMFB1 │ bias │ OTA2 + CMFB2      │ OTA band, 35 µm
       │ ────────────────────┼──────────────┴──────────────────────── │
       │  weight array       │  biquad core                            │
       │  110 x 127 µm       │  200 x 205 µm                           │
       │  VG switch row N    │  VG switch row N: D, A west | B, C, F   │
       │  ref switch row S   │  input switch row S                     │
       │ ─────────────────── │                                         │
       │  clock generator,   │                                         │
       │  reset buffer       │                                         │
       │  weight drivers     │                                         │
       │  sequencer 74 x 74  │                                         │
 y=0   └──────────────────────────────────────────────────────────────┘
      x=0                 x=115                                    x=320
```

The weight array sits in the west column and the biquad core east of it. Both leaves put their virtual-ground switch rows on their north edge, which faces the OTA band, and their input-side rows (references, VCM and the integrator outputs) on the south edge. Integrator 1's virtual-ground edge is the north edge of both leaves at their seam (x ≈ 115 µm). OTA1 sits directly north of the seam, so vgp and vgn leave the array at its north-east corner and the core at its north-west corner and reach OTA1's inputs in about 30 µm. Integrator 1's group of the core (D with A) is the core's west half, beside the weights, since A is held against the weights' unit. Integrator 2's group (B, C and F) is the east half, under OTA2. The outputs of both OTAs run down the core's east and west sides to its south edge, about 200 µm of Metal3 each, which the parent's wire-load estimates (40 fF an output) cover until the macro is drawn.

The weight drivers sit between the sequencer and the array's south edge. Each pair's bottom-plate controls (bot, str, crs) reach the array's north row along its west side.

## What the leaves' goals rest on

The goals follow from the sum and are own goals, not rows. A leaf that misses its goal stays in signoff/pending with its figure, and the sum is then redone with the other blocks drawn.

## The first compact leaves against the sum

A first pair of compact grids was drawn and run through both leaf configurations outside CI, where the weight array ended in SIGNOFF PASS and the biquad core missed its A row (A 0.36 percent low against the new array's unit) and its area goal. The weight array measured 134.0 × 102.2 µm (13,688 µm²), inside its share. The biquad core measured 210.6 × 222.5 µm (46,867 µm²), 5,867 µm² over its goal, because its south switch row stood on two tiers for A's 55- and 69-finger switches and its two track bundles added 62 µm to the 161 µm of its grid. With the other blocks at their estimates that pair sums to 85,555 µm², 7 percent over 0.08 mm². The pair lost THD in the generator (CI run of commit e9fa8a4), so the strip layouts stay in place for now (doc/failures.md), and the areas in the README are still the strip's.
