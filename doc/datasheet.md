# Cobwave datasheet

Cobwave makes a 0.5 Vpp differential sine at fclk/18 from a DC reference, for the built-in self-test of filters and ADCs. A fully differential switched-capacitor Fleischer-Laker low-pass biquad, tuned to fclk/18 with Q = 5, is driven by a programmable input branch instead of an input signal. At each of the 18 steps of a tone period the sequencer connects three identical sets of sine-weighted capacitors, one for the step q and one each for q+2 and q−2. The charge that enters the biquad is then 1+2cos40° = 2.532 times the step's sine, and the third harmonic of every weight error that the three sets share cancels. The biquad keeps the fundamental and attenuates what is left. Everything runs from one 1.2 V supply (1.14 to 1.26 V, 0 to 85 °C) on sg13_lv devices. The cancellation of harmonics by shifted, sine-weighted input sets follows Barragan, Leger, Vazquez and Rueda, "On-Chip Sinusoidal Signal Generation with Harmonic Cancellation for Analog and Mixed-Signal BIST Applications".

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.14 to 1.26 V |
| CLK | input | master clock, 10 MHz nominal, 5 to 20 MHz, 50 percent duty |
| RST_N | input | low holds the sequencer at step 0 with nothing selected and resets both integrators |
| CANCEL | input | high: three sets (cancellation); low: set C alone, output lower by 2.532 |
| VREFP, VREFN | input | DC reference, common mode 0.6 V, 0.25 V apart for 0.5 Vpp |
| OUTP, OUTN | output | differential tone, common mode VDD/2, valid during p2, up to 1 pF a side |

The subcircuit is `cobwave vdd vss clk rst_n cancel vrefp vrefn outp outn` in spice/cobwave.sp.

## Operation

Two non-overlapping phases drive every switch. CLK high gives p1 and CLK low gives p2. p1d and p2d are copies that open about 0.7 ns later, so the switches on the virtual-ground side always open first and their charge injection does not depend on the signal.

Each weight is a pair of equal capacitors, one on the P side and one on the N side. In p1 a selected pair's top plates sit at VREFP and VREFN and its bottom plates at VCMI. In p2 the two top plates are shorted together and the bottom plates go to the virtual grounds of integrator 1, straight for a positive step and crossed for a negative one. This moves C·(VREFP−VREFN)/2 into each side with opposite signs and no common-mode charge. An unselected pair holds its top plates at VCM in p1 and goes straight in p2, so it moves no signal charge. Every pair switches at every clock, so 78 units a side reach integrator 1 at every step and the OTA's offset gives a DC term instead of a second harmonic. In the netlist the reference side of each unit is the cap_cmim's MINUS plate, so the summing nodes carry the smaller plate parasitic.

Step q plays sin(q·20°). Its magnitude picks the weight (20, 40, 60 and 80 degrees give w1 to w4 of 3, 6, 8 and 9 units, and 0 and 180 degrees give none) and its sign picks straight or crossed. The sequencer advances on the falling edge of p2. After RST_N rises, two synchronizer stages pass before the first step, and a CANCEL change takes effect on the third falling edge of p2. doc/blocks/sequencer.md lists the step table.

While RST_N is low, reset switches tie both virtual grounds of each integrator to VCMI and short its outputs together. The integrators therefore start from rest, the operating point has a DC path at every input, and a reset in mid-tone clears the filter.

## Biquad design equations

Integrator 1 (feedback capacitor D) integrates in p2, integrator 2 (feedback B) in p1. The C branch samples V1 at the end of p2 and delivers it to integrator 2 in p1. The A branch connects the held output Vo to integrator 1's virtual ground in p2. The damping capacitor F sits across integrator 2 in p1 and is cleared in p2. With every capacitor in units and x[n] the signed units of the weights at step n,

    p1:  B (Vo[n] − Vo[n−1]) = C V1[n−1] − F Vo[n]
    p2:  D (V1[n] − V1[n−1]) = −A Vo[n] + x[n] Vref

so that

    Vo(z)/X(z) = Vref · C z⁻¹ / [D (B+F)(1 − r² z⁻¹)(1 − z⁻¹) + A C z⁻¹],   r² = B/(B+F)

and the denominator is z² − (1 + r² − AC/(D(B+F))) z + r². The poles are matched to the s-plane pair of ω0 = 2π·fclk/18 and Q = 5:

    r = exp(−ω0T/(2Q)) = 0.965696,   θ = ω0T·sqrt(1 − 1/(4Q²)) = 0.347316 rad
    F/B = 1/r² − 1 = 0.07231,   AC/(DB) = (1 + r² − 2r cosθ)/r² = 0.12492

The DC gain is x·Vref/A, and the peak gain near f0 is about Q times that, so A sets the amplitude against the weights. The cancelled input has a fundamental of 23.27 units, so A is near Q·23.3. C/B sets the swing of integrator 1, and D follows from the AC/(DB) target.

| Capacitor | Units a side | Value | Role |
|---|---|---|---|
| weights w1 to w4 | 3, 6, 8, 9 a set, 78 in all | 1.09 pF | input charge |
| A | 117 | 1.64 pF | output into integrator 1, sets the amplitude |
| D | 305 | 4.26 pF | integrator 1 feedback, swing ±0.14 V a side |
| C | 27 | 0.38 pF | integrator 1 into integrator 2 |
| B | 83 | 1.16 pF | integrator 2 feedback |
| F | 6 | 84 fF | damping, sets Q |

The unit is a 3 × 3 µm cap_cmim, 13.98 fF. F/B = 0.07229 and AC/(DB) = 0.12479 against the targets above. The charge equations with these values give 0.5018 Vpp at Vref = 0.25 V and integrator 1 at 0.142 V a side (tools/biquad_design.py, model of the charge equations, ideal OTAs). Every weight and biquad capacitor is a whole number of units, so the ratios hold across the ±10 percent capacitor corners, where the 40 aF/µm edge term does not scale. The weight array gives every unit its own instance. The biquad's capacitors use m= on the kit's cap_cmim, which shares one mismatch draw among the units of one capacitor and so overstates their mismatch.

The capacitance switched onto integrator 1 in p2 is 78 + 117 = 195 units a side, against D = 305. In p1 it sees only D, so its feedback factor rises from about 0.6 to near 1 and most of its load disappears. The ota_loop bench therefore checks each stage in both phases.

## Blocks

| Block | File | Function |
|---|---|---|
| clockgen | spice/clockgen.sp | NAND-loop non-overlap generator with delay chains, 112 MOSFETs and four MIM delay loads |
| tgate | spice/tgate.sp | transmission gate, fingers of at most 2 µm |
| bias | spice/bias.sp | constant-gm reference with rppd resistor and start-up, cascode lines, VCM and VCMI |
| ota | spice/ota.sp | folded-cascode fully differential OTA, PMOS input pair, boosted NMOS cascodes |
| cmfb | spice/cmfb.sp | switched-capacitor common-mode feedback |
| weight_array | spice/weight_array.sp | 156 unit capacitors and their 132 switches, written by tools/weight_array.py, drawn by layout/weight_array.tcl |
| weight_driver | spice/weight_driver.sp | gating of the phases with one pair's select and sign |
| resetbuf | spice/resetbuf.sp | drives the integrators' reset switches from RST_N |
| biquad | spice/biquad.sp | two integrators in the Fleischer-Laker loop (parent) |
| cobwave | spice/cobwave.sp | top level, with the sequencer in d_cosim behind bridges (parent) |

doc/blocks/analog.md, doc/blocks/switches.md, doc/blocks/sequencer.md and doc/blocks/measure.md give the sizes and the block benches, and doc/blocks/weight_array.md the layout of the weight array, its extraction and its ratios.

## Performance

| Figure | Run (schematic) | typ | slow | fast | hot_low |
|---|---|---|---|---|---|
| THD (dBc) | generator, preset start, CI | −77.9 | −67.9 | −83.7 | −73.3 |
| third harmonic (dBc) | generator, preset start, CI | −80.0 | −68.4 | −89.1 | −73.7 |
| fundamental (Vpp) | generator, preset start, CI | 0.4989 | 0.4987 | 0.4983 | 0.4971 |
| supply current (mA) | generator, preset start, CI | 0.754 | 0.571 | 1.091 | 0.934 |
| THD (dBc), worst of 5 mismatch seeds | generator, preset start, CI | −75.6 | | | |
| THD (dBc), 20 MHz | generator, preset start, CI | | −60.6 | | |

These are the figures of the last clean-clone run of .ci/run that finished (commit 4a96013), on the schematic with the earlier wire-load estimates (40 to 80 fF a net), gear integration at reltol 1e-3 and an operating point from gmin and source stepping. Since then the clock generator's gap chains got restoring inverters, the wire loads were taken from the extraction of the drawn array (vcm carries 443 fF) and the operating point comes from a transient from rest. A clean-clone run of the present circuit was started last and had not finished when this table was written.

The figures are not shown converged (Simulation settings), and the third harmonic at slow and hot_low is at least partly gear's own. The generator bench presets both integrators to the ideal steady state (tools/biquad_design.py) and starts its window 100 clocks after the first step. At typ the preset start agreed with a start from reset within 0.13 dB in THD and 0.02 percent in amplitude, both with gear at reltol 1e-3 (records start230). Starts at fast and hot_low that were read against the preset bench used another integration setting, so they compared nothing and are not listed. The 20 MHz point at slow met its stretch row by 0.6 dB.

| Recorded run (schematic, typ) | Result |
|---|---|
| reset_midtone: RST_N asserted at a tone peak | output 227 mV before, 0.07 mV two clocks after |
| integrator_settle at slow, stage 1 / 2 | 34.6 / 19.2 ns to 0.05 percent (38.9 / 20.4 ns with the earlier switch estimates) |
| offset10mv: 10 mV at OTA1's input | h2 −80.4 dBc (−107 dBc without it), THD −75.5 dBc |
| window300: window at 300 clocks | not run yet |

## Simulation settings

Every generator figure in CI comes from ngspice 45 with gear integration at reltol 1e-3 and the standard truncation factor (`xtrtol=7`, which ngspice would otherwise lower to 1 because the sequencer's bridges are XSPICE devices). The operating point is a 1 µs transient from rest at the starting inputs (`optran 0 0 0 2n 1u 0`), with the integrators' state preset, so the bias starts as it does on power-up and no node set is needed. Newton, gmin and source stepping all failed at slow once the drawn array stood in.

These figures are not shown converged. On the schematic, gear at reltol 1e-3 read a third harmonic of −68.4 dBc at slow, gear at reltol 1e-4 −76.5 dBc, and trapezoidal steps damped with `xmu=0.4` near −97 dBc, against an ideal of zero. THD near −68 dBc at slow is therefore partly the integrator's error, and the true figure is lower. Damped trapezoidal steps would be the better setting, and on the drawn array they gave −81.9 dBc at hot_low (H5 −84.7 dBc, 0.5096 Vpp, records run generator). They cannot serve CI yet, because they stopped with a too-small time step on mismatch samples. Samples 3 and 4 stopped on the edge that ends the non-overlap gap, where the gap chain's slow output sank below ground, and restoring inverters in the clock generator cleared both. Sample 2 then stopped at 3.20 µs on the same edge of another clock. The reference runs at reltol 1e-4 on the drawn array, the starts from reset and the runs at 5 MHz and vref = 0.125 V were started but not run to the end in the time available, and signoff/pending lists them.

The cost of a run was measured on a 7.5-clock profile at typ (the generator bench with `nrun=3`, `rusage all` after the transient, schematic array). Gear accepted 1,802 timepoints and rejected 694 in 10,575 Newton iterations. Damped trapezoidal steps accepted 935 and rejected 339 in 6,792 iterations, 36 percent fewer. Raising the Newton limit to 40 iterations changed no count, so every rejection is a truncation-error rejection. Holding the sequencer's clock input still changed the iterations by under 2 percent, so the XSPICE bridges add nothing measurable. Of the accepted timepoints 80 percent (trapezoidal) and 88 percent (gear) fall within 5 ns after a CLK edge, where the clock generator, the weight drivers and the switches move, with steps of 10 to 40 ps, and the settled part of each phase takes a few steps of up to 10 ns. The drawn array adds 14 percent more iterations (7,714 with damped trapezoidal steps on the same profile), because its switches are extracted finger by finger.

## Crossings

The four main corners move process, supply, temperature and passives together. The specification's ranges also allow crossings of them, and the short block benches were run once at three more corners and at slow, which is itself the slow and cold crossing. The generator was not run at the crossings.

| Corner | MOSFETs | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| fast_low | ff | 1.14 V | 85 °C | bcs | bcs |
| slow_passives_fast | ss | 1.14 V | 0 °C | bcs | bcs |
| fast_passives_slow | ff | 1.26 V | 85 °C | wcs | wcs |
| slow | ss | 1.14 V | 0 °C | wcs | wcs |

The figures below come from one run of `make crossings`, on the schematic with the kit's models. The clock generator's rows were run again (`signoff sim signoff/crossings.toml clockgen`, and at slow on the main configuration) after its gap chains got their restoring inverters. It ran `signoff run signoff/crossings.toml`, which ended in SIGNOFF PASS with every row met and the planted fault caught (the OTA's NMOS cascodes wired to vbpc, which brings the gain down to 43.6 to 47.6 dB), and then the same benches at slow on the main configuration (integrator_settle from the records configuration).

| Figure (bench) | Row | fast_low | slow_passives_fast | fast_passives_slow | slow |
|---|---|---|---|---|---|
| OTA DC gain, stage 1 / 2 (ota_loop) | ≥ 55 dB | 60.80 / 62.56 | 67.02 / 67.20 | 65.22 / 65.67 | 68.03 / 68.18 |
| phase margin, stage 1 / 2 (ota_loop) | ≥ 60° | 66.66 / 77.06 | 65.41 / 80.24 | 66.81 / 77.35 | 66.06 / 82.12 |
| CMFB phase margin, stage 1 / 2 (ota_loop) | ≥ 45° | 95.28 / 97.56 | 94.60 / 97.13 | 93.57 / 95.61 | 93.68 / 95.72 |
| input-referred offset without mismatch (ota_loop) | | below 1 nV | below 1 nV | below 1 nV | below 1 nV |
| settling to 0.05 percent, stage 1 / 2 (integrator_settle) | ≤ 40 ns | 19.58 / 8.84 | 25.03 / 13.57 | 26.58 / 14.05 | 34.62 / 19.23 |
| bias start-up (startup) | ≤ 10 µs | 0.76 | 0.83 | 0.73 | 0.815 |
| clear gap between phase families (clockgen) | ≥ 1.5 ns | 2.126 | 2.121 | 1.898 | 2.120 |
| gap between phases (clockgen) | | 2.259 ns | 2.291 ns | 2.024 ns | 2.305 ns |
| p1d after p1 (clockgen) | | 0.693 to 0.759 ns | 0.696 to 0.794 ns | 0.619 to 0.670 ns | 0.696 to 0.794 ns |
| complement skew (clockgen) | | 49.9 ps | 39.8 ps | 45.8 ps | 39.4 ps |
| edges, 10 to 90 percent into 2 pF (clockgen) | | 132 to 149 ps | 167 to 198 ps | 124 to 145 ps | 182 to 215 ps |
| clock generator current (clockgen) | | 200 µA | 185 µA | 240 µA | 199 µA |
| clk pin capacitance (clockgen) | | 6.95 fF | 6.47 fF | 7.00 fF | 6.47 fF |
| worst Ron·C over its limit, nominal unit (tgate_ron) | ≤ 1 | 0.561 | 0.969 | 0.410 | 0.969 |
| worst Ron·C over its limit, corner's unit (tgate_ron) | ≤ 1 (crossings only) | 0.507 | 0.875 | 0.450 | **1.063** |
| unit capacitor (tgate_ron) | | 12.63 fF | 12.63 fF | 15.33 fF | 15.33 fF |
| 1/1 µm gate, peak on-resistance (tgate_ron) | | 4.52 kΩ | 41.3 kΩ | 3.31 kΩ | 41.3 kΩ |
| logic errors (weight_driver) | 0 | 0 | 0 | 0 | 0 |
| delay spread of the six paths (weight_driver) | ≤ 100 ps | 10.4 ps | 15.5 ps | 12.5 ps | 22.0 ps |
| path delays (weight_driver) | | 71 to 124 ps | 94 to 179 ps | 63 to 115 ps | 96 to 189 ps |
| complement skew (weight_driver) | | 40.3 ps | 63.8 ps | 37.2 ps | 69.6 ps |
| sel and sign pin capacitance (weight_driver) | | 3.85 fF | 3.61 fF | 3.88 fF | 3.61 fF |

Every block works at every crossing and meets every row that the main corners hold it to. The stage 1 gain at fast_low (60.8 dB) is 1.2 dB under the OTA's 62 dB design target, and the list of design failures gives the cause. slow_passives_fast has the MOSFETs of slow, so its switches have the same on-resistance as at slow, while its capacitors are 18 percent smaller. fast_passives_slow settles slowest of the three crossings, because its resistors set less bias current and its capacitors are larger.

One miss comes from the slow corner itself. The switch_rc row of the main configuration reads Ron·C with the nominal 13.98 fF unit, while the slow corner's capacitors are 15.33 fF. With the corner's unit, four switch families exceed their limit at slow, the worst by 6.3 percent (the reset short of OUTP to OUTN). The crossings configuration holds the corrected figure at its own three corners. At slow it stays a listed miss until the switches of the biquad and the weight array are resized.

## Supply current

generator.idd_ma is the mean current from VDD over the 36 sampled clocks. The sequencer runs in d_cosim and draws none of it. Its share has not been estimated yet, because the logic has not been through the digital flow.

## What is not built yet

The real-number model, the logic bench and the digital flow do not exist yet. The generator does not simulate the extracted array yet, and its figures are not shown converged. signoff/pending lists each of these with its reason.
