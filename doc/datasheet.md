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

| Figure | Run | typ | slow | fast | hot_low |
|---|---|---|---|---|---|
| THD (dBc) | generator, extracted array, CI | −80.6 | −80.9 | −78.4 | −81.6 |
| H2 (dBc) | generator, extracted array, CI | −87.0 | −87.2 | −83.4 | −88.0 |
| H3 (dBc) | generator, extracted array, CI | −89.6 | −89.6 | −86.7 | −92.7 |
| H4 (dBc) | generator, extracted array, CI | −90.8 | −91.4 | −88.1 | −92.5 |
| H5 (dBc) | generator, extracted array, CI | −84.0 | −84.4 | −83.2 | −84.5 |
| H7 (dBc) | generator, extracted array, CI | −96.9 | −97.4 | −96.2 | −96.6 |
| fundamental (Vpp) | generator, extracted array, CI | 0.5127 | 0.5117 | 0.5133 | 0.5097 |
| supply current (mA) | generator, extracted array, CI | 0.756 | 0.574 | 1.090 | 0.936 |
| THD (dBc), 5 mismatch seeds | generator, extracted array, CI | −77.2, −81.6, −79.3, −81.1, −82.9 | | | |
| THD (dBc), 20 MHz (stretch) | generator, extracted array, CI | | −69.3 | | |
| THD (dBc) | start from reset (records start230), extracted array | −86.6 | −86.8 | −86.0 | −86.5 |
| H2 / H3 / H5 / H7 (dBc) | start from reset (records start230), extracted array | −96.5 / −100.9 / −88.7 / −93.7 | −102.9 / −96.5 / −89.0 / −93.7 | −92.1 / −100.8 / −89.0 / −93.8 | −99.9 / −96.0 / −88.8 / −93.4 |
| fundamental (Vpp) | start from reset (records start230), extracted array | 0.5129 | 0.5118 | 0.5135 | 0.5097 |
| THD (dBc) | generator, array's schematic (records generator_schematic) | −86.0 | −85.8 | not run | not run |
| fundamental (Vpp) | generator, array's schematic (records generator_schematic) | 0.4990 | 0.4990 | not run | not run |

The CI rows are the figures of the clean-clone run of .ci/run on commit aeace51, with the drawn weight array extracted by signoff and gear at reltol 1e-3 with a 2 ns maximum step (Simulation settings). The other rows are recorded runs of `make records` at the same setting, made once each on the present circuit. start230 at slow ran before its deck gained the start values of the nodes with no DC path (list of design failures); those nodes are driven through the 20 reset clocks in either case. No generator figure is shown converged yet: the one reference run at reltol 1e-4 (slow) agrees with CI in THD and amplitude, but not in H3 and H5. doc/tone_typ.png is the output at typ from the CI run.

**The CI bench's harmonics are mostly its own start.** The CI bench presets both integrators to the steady state of the ideal charge equations and starts its 36-sample window 100 clocks after the first step. The starts from reset (records start230: 20 clocks in reset, the window 230 clocks after it) read 4.9 to 7.6 dB lower THD at every corner, with the same amplitude within 0.04 percent, so the CI bench misses the start rule (1 dB and 0.2 percent) at every corner, and its THD is pessimistic. The thd, thd_typical, thd_mismatch and thd_20mhz rows are still judged on it, and each is met by more than 9 dB. The cause is that the drawn array's weights deliver 2.6 percent more charge than the schematic's (0.34 fF of wiring a unit, doc/blocks/weight_array.md), against biquad capacitors that are still simulated from the schematic, so the circuit's steady state is 2.2 percent larger than the preset (0.5127 against 0.5018 Vpp at typ). The difference dies out through the biquad's own poles, whose decay takes 28.6 clocks, and what is left of it in the window is a decaying tone near the fundamental that leaks into every harmonic bin. Three runs show it:

| Run | Corner | THD (dBc) | H2 | H5 | Fundamental (Vpp) |
|---|---|---|---|---|---|
| CI bench, ideal preset, extracted array | typ | −80.6 | −87.0 | −84.0 | 0.5127 |
| records preset_scaled: the same with the preset 2.2 percent larger | typ | −84.8 | −94.0 | −86.4 | 0.5129 |
| records start230: from reset | typ | −86.6 | −96.5 | −88.7 | 0.5129 |
| CI bench, ideal preset, extracted array | fast | −78.4 | −83.4 | −83.2 | 0.5133 |
| records preset_scaled | fast | −82.2 | −87.4 | −85.5 | 0.5134 |
| records start230 | fast | −86.0 | −92.1 | −89.0 | 0.5135 |
| records generator_schematic: CI bench, array's schematic, whose steady state is 0.6 percent under the preset | typ | −86.0 | −103.4 | −87.0 | 0.4990 |

Scaling the preset to the circuit's amplitude takes away most of the difference but not all of it. In the window, the fundamental of the scaled preset matches that of the start from reset within 0.001° and 0.004 percent at typ (0.009° and 0.02 percent at fast, DFT of the two sample files), so what remains is not left at the fundamental, and its source is not known yet. tools/start_residual.py gives the size of the effect from the ideal charge equations alone: with a steady state 2.2 percent larger than the preset and the window at 100 clocks, the leakage is H2 −86.3, H3 −91.1, H4 −93.7 and H5 −95.4 dBc with −0.034 percent of amplitude, and at 150 clocks H2 −106.1 dBc. The bench has to start later, from a preset that matches the circuit in amplitude and phase, or from reset; each costs clocks, and signoff/pending holds it (generator_start).

The same start is consistent with what the clock and the reference did not move. Records clock5mhz and vref125 ran the CI bench at slow and fast (extracted array, once each):

| Run | Corner | THD (dBc) | H2 | H3 | H5 | Fundamental (Vpp) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| CI, 10 MHz, vref 0.25 V | slow | −80.9 | −87.2 | −89.6 | −84.4 | 0.5117 | 0.574 |
| 5 MHz | slow | −81.1 | −87.5 | −91.4 | −84.1 | 0.5117 | 0.532 |
| vref 0.125 V | slow | −80.4 | −87.9 | −87.9 | −84.1 | 0.2564 | 0.574 |
| CI, 10 MHz, vref 0.25 V | fast | −78.4 | −83.4 | −86.7 | −83.2 | 0.5133 | 1.090 |
| 5 MHz | fast | −78.4 | −83.4 | −86.7 | −83.2 | 0.5133 | 1.037 |
| vref 0.125 V | fast | −78.1 | −82.5 | −86.0 | −83.7 | 0.2571 | 1.090 |

Each run gives a figure. Halving the reference halves the tone, and the harmonics in dBc stay within 1 dB except H3 at slow (1.7 dB); halving the clock doubles every settling time, and they stay within 2 dB. A harmonic of the OTA's gain against output swing would fall by 6 dB (second order) or 12 dB (third order) and more with the tone, and one of incomplete settling with the clock. What these runs print is linear in the tone and counts clocks, as the start's leakage does. The 5 MHz and vref = 0.125 V runs carry the same start error as the CI bench, so their figures are pessimistic in the same way.

### What the circuit adds to the ideal charge equations

The ideal charge equations of the integer weights and the biquad of spice/biquad.sp give −86.1 dBc (H5 −87.3, H7 −92.6 dBc, every other harmonic zero) and 0.5018 Vpp (tools/biquad_design.py). From reset, the circuit with the extracted array reads −86.0 to −86.8 dBc at the four corners, within 0.7 dB of the ideal, with H5 −88.7 to −89.0 and H7 −93.4 to −93.8 dBc, and every other harmonic at least 92 dBc down (H2 −92.1 dBc at fast). These are single runs at the CI setting and not yet shown converged. What is known of the differences, and what shows it:

| Effect | Run that shows it | Size |
|---|---|---|
| The weights grow against the biquad's capacitors. The extracted unit carries 0.34 fF of wiring, while the biquad's capacitors are still simulated from the schematic. | weight_ratio, extracted, CI (unit 14.351 fF at typ against 13.98 fF of the kit's model); records generator_schematic | +2.6 percent of charge, which would give 0.5148 Vpp; the transistors give 0.5129 Vpp from reset, 0.4 percent less, and 0.4990 Vpp with the array's schematic, 0.6 percent under the ideal |
| Ratio errors that the three sets share (w1 up to −0.34 percent, w4 up to +0.10 percent) | weight_ratio, extracted, CI; tools/weight_limits.py | −101 dBc or less on its own (0.5 percent on any weight), which can move H5 by about 1.5 dB either way where it adds to the ideal H5; from reset H5 reads 1.4 to 1.7 dB under the ideal |
| Differences between the sets (at most 0.012 percent) | weight_ratio, extracted, CI; tools/weight_limits.py | far under −100 dBc at H3 |
| A sign that moves charge differently. A negative sign crosses the bottom plates to the other virtual ground, through other switches and wires than a positive one. | records weight_ratio_crossed against weight_ratio, extracted, at the four corners | the differential charge of every pair differs by at most 0.0012 percent between the two paths; even 0.03 percent would give H2 of only −107 dBc through the biquad (charge equations) |
| OTA gain against output swing, incomplete settling | records vref125 and clock5mhz (above) | not seen at the level of the CI bench's start error; not yet measured below it |

The even harmonics from reset (−92.1 to −102.9 dBc) and H3 (−96.0 to −100.9 dBc) stand where the ideal is zero, and whether they are the circuit's (the extracted P and N sides differ by about 0.09 fF a pair) or the simulator's is not yet known; the CI setting is not shown converged there (Simulation settings). The thd_mechanisms row of signoff/pending holds what is not named.

| Recorded run (schematic, typ) | Result |
|---|---|
| reset_midtone: RST_N asserted at a tone peak | output 227 mV before, 0.07 mV two clocks after |
| integrator_settle at slow, stage 1 / 2 | 34.6 / 19.2 ns to 0.05 percent (38.9 / 20.4 ns with the earlier switch estimates) |
| offset10mv: 10 mV at OTA1's input | h2 −80.4 dBc (−107 dBc without it), THD −75.5 dBc |
| window300: window at 300 clocks | not run yet |

## Simulation settings

Every generator figure in CI comes from ngspice 45 with gear integration at reltol 1e-3, a maximum step of a fiftieth of the clock (2 ns at 10 MHz) and the standard truncation factor (`xtrtol=7`, which ngspice would otherwise lower to 1 because the sequencer's bridges are XSPICE devices). The operating point is a 1 µs transient from rest at the starting inputs (`optran 0 0 0 2n 1u 0`), with the integrators' state preset, so the bias starts as it does on power-up and no node set is needed. Newton, gmin and source stepping all failed at slow with the drawn array.

The setting was chosen on full generator runs with the drawn array. In the first set below the circuit is the one before the clock generator's MIM loads and the four widened switch families, and the "slow" deck has the slow models, 0 °C and wcs passives but a supply of 1.2 V, because the run scripts kept the typical supply (the runs compare settings on one circuit, not corners).

| Setting (reltol 1e-3) | ss, 0 °C, wcs, 1.2 V | typ, mismatch sample 2 |
|---|---|---|
| gear up to third order (maxord 3), maximum step T/10 | −70.44 dBc (H3 −71.0) | |
| gear, maximum step T/50 | −80.92 dBc (H3 −90.5, H5 −84.2) | |
| trapezoidal, xmu 0.3 | −80.95 dBc (H3 −90.3, H5 −83.8) | −81.87 dBc (H5 −84.3) |
| trapezoidal, xmu 0.25 | | −81.86 dBc (H5 −84.0) |
| trapezoidal, xmu 0.4 | | stopped at 3.20 µs |

Gear with the 10 ns maximum step made a third harmonic of its own near −70 dBc (−68.4 dBc at slow on the array's schematic with second order, −71.0 dBc here with third order), and a 2 ns maximum step removed it, so the error came from the long steps through the settled part of each phase and not from the edges. Gear at T/50 and damped trapezoidal steps then agree within 0.03 dB in THD and 0.4 dB in H5, two different integration methods on the same deck. Damped trapezoidal steps would cost less (below), but on the present circuit they stopped with a too-small time step at slow at 6.95 µs (xmu 0.3), always on the edge that ends the non-overlap gap. A truncation factor of 20, which halves the timepoints, stopped trapezoidal steps at xmu 0.3 and 0.2 within the first 2.4 µs and gear on mismatch sample 2 at 1.00 µs. The saved waveforms of one such stop show why: with the looser factor the step grew to 0.59 ns in the quiet end of the gap and crossed the whole 150 ps edge of p1b in one step, and the steps that followed shrank below 1e-20 s. CI therefore keeps the standard factor, with gear.

| Reference run (present circuit) | THD | H5 | fundamental |
|---|---|---|---|
| slow, trapezoidal xmu 0.3, reltol 1e-4, xtrtol 20 | −80.78 dBc | −85.6 dBc (H3 −86.0, H2 −88.7) | 0.5117 Vpp |

This reference run tightens reltol tenfold and so the Newton tolerance tenfold, but its truncation tolerance (reltol times xtrtol) only 3.5-fold, because it was started before the truncation factor was settled. It uses the other integration method, so it checks the CI figure at slow against both a tighter tolerance and another method. A reference with gear at reltol 1e-4 at typ was stopped after two hours, unfinished, to give the clean-clone CI run the machine. No reference run was made at typ, fast or hot_low or on the mismatch samples, and signoff/pending lists them.

The cost of a run was measured on a 7.5-clock profile at typ (the generator bench with `nrun=3`, `rusage all` after the transient), on the extracted array of the earlier circuit.

| Profile setting | Newton iterations | timepoints | CPU time |
|---|---|---|---|
| trapezoidal xmu 0.3 | 8,140 | 1,424 | 196 s |
| trapezoidal xmu 0.4 | 7,648 | 1,447 | 203 s |
| trapezoidal xmu 0.3, xtrtol 20 | 3,903 | 645 | 121 s |
| trapezoidal xmu 0.3, reltol 2e-3 | 5,607 | 859 | 164 s |
| trapezoidal xmu 0.3, reltol 2e-3, xtrtol 20 | stopped at 0.45 µs | | |
| trapezoidal xmu 0.3, chgtol 1e-13 | 7,507 | 1,009 | 197 s |
| trapezoidal xmu 0.3, abstol 1e-10, vntol 1e-4 | 7,475 | 1,396 | 194 s |
| gear, maximum step T/10 | 11,829 | 2,664 | 264 s |
| gear, maximum step T/50 (CI) | 12,128 | 2,843 | 316 s |
| gear, maximum step T/50, xtrtol 20 | 7,974 | 1,550 | 216 s |
| trapezoidal xmu 0.3, array's schematic | 8,290 | 1,436 | 163 s |
| trapezoidal xmu 0.3, array's parallel fingers merged | 7,755 | 1,403 | 170 s |

About 50 s of each profile is parsing and the 1 µs operating-point transient. Of the analysis time, 83 percent is the loading of the device equations and 11 percent the factoring of the matrix, so the cost follows the Newton iterations times the device count (1,370 PSP transistors with the extracted array, 528 of them in the array, finger by finger). Newton takes 4 to 6 iterations a timepoint whatever the setting, and a Newton limit of 40 changed no count, so every rejected step is a truncation rejection. The timepoints fall within 5 ns after each CLK edge, where the clock generator, the weight drivers and the switches move one after the other. Merging the array's fingers or grounding its couplings saved 2 to 13 percent. The only large saving, a looser truncation tolerance, is the one that made the steps collapse, so a converged run costs about 12,000 Newton iterations for each 7.5 clocks.

## Crossings

The four main corners move process, supply, temperature and passives together. The specification's ranges also allow crossings of them, and the short block benches were run once at three more corners and at slow, which is itself the slow and cold crossing. The generator was not run at the crossings.

| Corner | MOSFETs | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| fast_low | ff | 1.14 V | 85 °C | bcs | bcs |
| slow_passives_fast | ss | 1.14 V | 0 °C | bcs | bcs |
| fast_passives_slow | ff | 1.26 V | 85 °C | wcs | wcs |
| slow | ss | 1.14 V | 0 °C | wcs | wcs |

The figures below come from one run of `make crossings` on the present circuit, on the schematic with the kit's models. It ran `signoff run signoff/crossings.toml`, which ended in SIGNOFF PASS with every row met, and then the same benches at slow on the main configuration (integrator_settle from the records configuration). The crossings configuration is not part of CI.

| Figure (bench) | Row | fast_low | slow_passives_fast | fast_passives_slow | slow |
|---|---|---|---|---|---|
| OTA DC gain, stage 1 / 2 (ota_loop) | ≥ 55 dB | 60.80 / 62.56 | 67.02 / 67.20 | 65.22 / 65.67 | 68.03 / 68.18 |
| phase margin, stage 1 / 2 (ota_loop) | ≥ 60° | 66.66 / 77.07 | 65.41 / 80.26 | 66.81 / 77.36 | 66.06 / 82.13 |
| CMFB phase margin, stage 1 / 2 (ota_loop) | ≥ 45° | 95.28 / 97.56 | 94.60 / 97.13 | 93.57 / 95.61 | 93.68 / 95.72 |
| input-referred offset without mismatch (ota_loop) | | below 1 nV | below 1 nV | below 1 nV | below 1 nV |
| settling to 0.05 percent, stage 1 / 2 (integrator_settle) | ≤ 40 ns | 19.58 / 8.86 | 25.03 / 13.60 | 26.58 / 14.08 | 34.62 / 19.26 |
| bias start-up (startup) | ≤ 10 µs | 0.76 | 0.83 | 0.73 | 0.815 |
| clear gap between phase families (clockgen) | ≥ 1.5 ns | 2.200 | 2.744 | 2.220 | 3.158 |
| gap between phases (clockgen) | | 2.333 ns | 2.914 ns | 2.346 ns | 3.343 ns |
| p1d after p1 (clockgen) | | 0.699 to 0.759 ns | 0.710 to 0.794 ns | 0.622 to 0.670 ns | 0.710 to 0.794 ns |
| complement skew (clockgen) | | 49.9 ps | 39.8 ps | 45.8 ps | 39.5 ps |
| edges, 10 to 90 percent into 2 pF (clockgen) | | 132 to 149 ps | 167 to 198 ps | 124 to 145 ps | 182 to 215 ps |
| clock generator current (clockgen) | | 200 µA | 186 µA | 241 µA | 201 µA |
| clk pin capacitance (clockgen) | | 6.95 fF | 6.47 fF | 7.00 fF | 6.47 fF |
| worst Ron·C over its limit, nominal unit (tgate_ron) | ≤ 1 | 0.550 | 0.906 | 0.407 | 0.906 |
| worst Ron·C over its limit, corner's unit (tgate_ron) | ≤ 1 | 0.497 | 0.818 | 0.447 | 0.993 |
| unit capacitor (tgate_ron) | | 12.63 fF | 12.63 fF | 15.33 fF | 15.33 fF |
| 1/1 µm gate, peak on-resistance (tgate_ron) | | 4.52 kΩ | 41.3 kΩ | 3.31 kΩ | 41.3 kΩ |
| logic errors (weight_driver) | 0 | 0 | 0 | 0 | 0 |
| delay spread of the six paths (weight_driver) | ≤ 100 ps | 10.4 ps | 16.0 ps | 12.7 ps | 22.4 ps |
| path delays (weight_driver) | | 71 to 124 ps | 94 to 179 ps | 63 to 115 ps | 96 to 190 ps |
| complement skew (weight_driver) | | 40.3 ps | 64.3 ps | 37.2 ps | 70.0 ps |
| sel and sign pin capacitance (weight_driver) | | 3.85 fF | 3.61 fF | 3.88 fF | 3.61 fF |

Every block works at every crossing and meets every row that the main corners hold it to. The stage 1 gain at fast_low (60.8 dB) is 1.2 dB under the OTA's 62 dB design target, and the list of design failures gives the cause. slow_passives_fast has the MOSFETs of slow, so its switches have the same on-resistance as at slow, while its capacitors are 18 percent smaller. fast_passives_slow settles slowest of the three crossings, because its resistors set less bias current and its capacitors are larger. The gap chains' delay comes from weak inverters into MIM loads, so the clear gap grows with slow devices and large capacitors, from 2.20 ns at fast_low to 3.16 ns at slow.

With the corner's own unit capacitor the switches come closest to their limit at slow (0.993, the CMFB switch at VCM), after four families were widened for it (doc/blocks/switches.md).

## Supply current

generator.idd_ma is the mean current from VDD over the 36 sampled clocks. The sequencer runs in d_cosim and draws none of it. Its share has not been estimated yet, because the logic has not been through the digital flow.

## What is not built yet

The real-number model, the logic bench and the digital flow do not exist yet. The generator's figures are not shown converged at every corner and sample, the CI bench's preset start misses the start from reset by 4.9 to 7.6 dB, window300 has not been run on the present circuit, and the array's schematic has been run only at typ and slow. signoff/pending lists each of these with its reason.
