# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Generator

**A 20-clock timing run took 13.3 minutes.** The first timing run at typ (reltol 1e-4, gear, 1 ns maximum step) accepted about 1,300 timepoints a clock at 6.9 ms an iteration, which put a 286-clock generator run near three hours. ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, and the bridges of the sequencer are such devices. Fix: `set xtrtol=7` before the transient restores the standard truncation factor, and the generator bench runs with trapezoidal integration at reltol 1e-3 and a maximum step of a tenth of a clock. A six-clock profile went from 216 s to 39 s.

**The operating point of the whole generator failed at slow.** Gmin and source stepping and the transient operating point all failed. The CMFB control nodes, the virtual grounds and the weights' shorted top plates are joined to the rest only through capacitors in the starting phase, so they have no DC path. Fix: `rshunt=1e12` gives every node a leak of under 1 pA, and the preset lists start values for those nodes.

**The first preset start lost its differential state in the first clock.** The CMFB control nodes started at 0.24 V, so both integrators' outputs rose to 0.85 V in common mode and dragged the virtual grounds to 0.5 V, which turned the PMOS input pairs off for several clocks. Fix: the CMFB control nodes start at 0.32 V, near vbn.

**Trapezoidal integration stopped the mismatch samples.** All five mismatch samples at typ stopped with a time step too small near 15 µs, and the nominal start from reset at typ ran past the bench's 30 minutes. Fix at the time: gear integration at reltol 1e-3, and a preset start with the window 100 clocks after the first step (within 0.13 dB of the start from reset at typ). The cause was found later in the clock generator (below), and gear was dropped.

**The preset start put its own harmonics into the CI figures.** The generator bench presets the integrators to the ideal steady state, but with the drawn array the weights deliver 2.6 percent more charge than the schematic's against the biquad's schematic capacitors, so the circuit's steady state is 2.2 percent larger. After 100 clocks the difference still leaked into every harmonic bin of a plain DFT: the CI bench read −80.6 dBc at typ and −78.4 dBc at fast. A preset 2.2 percent larger took typ only to −84.8 dBc. Fix: what is left of any start is the biquad's own decaying pole pair, so measure.fit fits it out together with the harmonics, and the window starts 5 clocks after the first step. The fitted figures agree with the 100-clock settle within 0.2 dB at every corner (datasheet, Start).

**The datasheet read the start from reset's own start mode as the circuit's.** records start230 takes its window 230 clocks after reset, where the biquad's start mode is still about −70 dBc. A plain DFT of that window read −86.6 dBc at typ with H5 1.4 dB under the ideal's, and the datasheet took both as the circuit's. Read with the fit, the same samples give −84.7 dBc with H5 at −87.5 dBc, as the ideal charge equations do. Fix: every generator window is read with the fit, and the datasheet's start-from-reset figures and its explanation of H5 were corrected.

**The start from reset at typ is refused by the fit.** At 230 clocks after reset the fitted pole of records start230 lands 17 percent off the design's damping and 3.4 percent off its angle, past the fit's bounds, while the mode still stands about 40 dB above the residual. With the pole held at the design's it reads −84.71 dBc, and with the free pole −84.73 dBc. Not changed: the bounds stay, the record is listed as refused, and the comparison at typ uses records window300, 300 clocks after reset.

**The start from reset failed its operating point at typ.** The recorded start from reset (records start230) had no start values at all, and at typ the transient operating point finished once and then failed with a time step too small on its second pass, while slow ran. The CMFB control nodes and the weights' top plates have no DC path there, only the 1e12 Ω leak. Fix: start230 gives those nodes the same start values as the generator bench (0.32 V and VCM), and only the integrators are left to RST_N. The slow run of that record was made before the fix.

**The preset start left the sequencer unknown.** With RST_N low only in the operating point, Icarus saw no reset edge, so every sign stayed unknown and the weights moved no charge (the output only rang down). Fix: RST_N pulses low again for 0.4 ns after time zero, which the sequencer sees as an edge, and the integrators lose no measurable state in that time.

**The preset operating point failed at slow,** with RST_N low or high in the operating point. Fix: `.nodeset` on the bias lines near their value at every corner.

**Gear integration at reltol 1e-3 made its own third harmonic.** With gear the preset bench read −67.9 dBc at slow (H3 −68.4 dBc) and −73.3 dBc at hot_low, and gear at reltol 1e-4 moved slow to −75.1 dBc, so the figure was the integrator's error and not the circuit's. The error came from gear's 10 ns maximum step through the settled part of each phase: on one deck with the drawn array, gear of up to third order read −70.4 dBc (H3 −71.0 dBc) with that step, second-order gear −80.92 dBc (H3 −90.5 dBc) with 2 ns, and damped trapezoidal steps −80.95 dBc. Fix: the generator bench limits the step to a fiftieth of the clock, which costs gear 3 percent more Newton iterations.

**The damped trapezoidal runs stopped with a too-small time step.** Samples 3 and 4 at typ stopped at 2.4029 µs and 10.8525 µs, each 2.9 ns after a CLK edge, where the gap chain releases the next phase, and sample 2 later stopped at 3.20 µs on the same edge. Restoring inverters after the gap chains, MIM loads in place of their long channels and xmu 0.3 each let the failing sample through, but the present circuit then stopped at slow at 6.95 µs on the same kind of edge. With a truncation factor of 20 trapezoidal steps at xmu 0.3 and 0.2 stopped within 2.4 µs, and so did gear on mismatch sample 2. The saved waveforms of one of these stops show the step growing to 0.59 ns in the quiet end of the gap and crossing the whole 150 ps edge of p1b in one step, after which the steps shrank below 1e-20 s. Fix: CI uses gear, which did not stop with the standard truncation factor, and the failing cases are listed in the datasheet (Simulation settings).

**A generator run with the drawn array cost about 60 CPU-minutes.** The extracted array has 528 single-finger MOSFETs (240 in the schematic), 1,533 coupling capacitors and a third more circuit equations, and the chosen gear setting takes about twice the timepoints of damped trapezoidal steps. The cost is the Newton iterations times 1,370 PSP transistors, and a run spent 100 of its 139.5 clocks waiting for its own start to die out. Merging the array's parallel fingers saved 13 percent and grounding its couplings 2 percent on the profile, and the large saving of a looser truncation tolerance made the steps collapse. Fix: the fitted short start. A run is now 43.5 clocks and about 75,000 Newton iterations (datasheet, Simulation settings).

**The biquad's capacitors shared one mismatch draw each.** Each biquad capacitor was one cap_cmim with m = 305, 117, 83, 27 or 6, and the kit draws one mismatch for an instance, so D carried the 0.33 percent of one unit instead of 0.02 percent for 305 units. Fix: tools/biquad_caps.py writes spice/biquad_caps.sp with one instance a unit, and tools/biquad_design.py reads either form. Mismatch samples 1 and 2 compared both ways in the datasheet (Capacitor mismatch of the biquad).

**`make run` printed the 20 MHz row from the 10 MHz run.** signoff forces an `--at` on every row of the bench, so the pinned clock judged thd_20mhz on the 10 MHz run. Fix: `make run` runs the bench tone of the records configuration, whose two rows are the project's own and sit at the corner's clock.

**With both leaves drawn, the fit refused the window at fast.** The 5-clock settle left a second decaying mode of about 0.9 a clock, a real decay that the fit does not model, and the residual's floor stood at −92.6 dBc against a THD of −84.0 dBc, inside the 10 dB refusal, so thd, fundamental and h2 had no value at fast. Fix: the window starts 10 clocks after the first step (12 dB of margin at fast, and records settle15 within 0.26 dB), at 11.5 percent more Newton iterations. The mode's source is not traced.

**The drawn biquad core brought the second harmonic back.** The redrawn array, with P and N wired alike, read H2 −106.1 dBc at typ with the biquad from its schematic, and with the drawn core −98.7 dBc at typ and −86.2 dBc at slow, where H3 also rose to −93 dBc. The strip floorplan's wiring load on integrator 1, about 490 fF on each virtual ground and 630 fF on each of its outputs, most of it P-to-N coupling that counts twice in the differential mode, kept integrator 1 from settling at slow and was taken for the cause. The first compact leaves settled three times closer and still read H2 −84 dBc at slow (next note), so the cause is not yet named. The P/N differences of up to 8 fF are not the cause: with every P/N pair of wiring capacitors set to its mean, H2 and THD at slow moved by 0.3 dB at most, while the wiring times 0.3 gave H2 −93.7 dBc (design review, findings 59 and 60). Fix tried: the compact capacitor leaves, with P and N in cross-coupled blocks, short shielded buses and integrator 1's settling on the extracted leaves as a row (integrator1_settle). Not fixed yet.

**The first compact leaves lost THD in the generator.** Both leaves were drawn again as near-square common-centroid grids (the weight array in 12 columns a half with P and N parts in cross-coupled halves, 13,688 µm², and the biquad core as one 44 × 33 grid with Metal4 hops on its gates, 46,867 µm²). Integrator 1's settling error at slow fell from −0.277 to −0.108 percent, and f0, Q and the set difference met their rows, but the clean-clone CI run of commit e9fa8a4 read THD −84.01 dBc at typ, −81.80 at slow and −83.50 at hot_low, H2 −88.8, −84.0 and −87.3 dBc, and a fundamental of 0.4932 to 0.4952 Vpp, and at fast the fit refused the window (its pole 15.4 percent off the design's damping), so thd and the fundamental had no value there. The pair is not landed, and the strip layouts stay in place. Four runs of `signoff sim signoff/cobwave.toml generator --corner slow --at fclk=1e7`, outside CI on copies of the configuration or of the extracted netlists, place the second harmonic in the drawn weight array without naming its mechanism:

| Run | H2 at slow | THD at slow |
|---|---|---|
| biquad core from its schematic, array extracted | −87.8 dBc | −83.86 dBc |
| core extracted, array from its schematic | −110.7 dBc | −86.37 dBc |
| both extracted, every P/N pair of wiring capacitors set to its mean | −86.1 dBc | −83.12 dBc |
| both extracted, every coupling from one pair's top plate to another pair's bottom plate moved to vss | −86.7 dBc | −83.36 dBc |

So the P/N balance of the wiring is not the cause, and neither are the couplings between pairs. Each pair's top-plate short is a 2-finger NMOS whose outer diffusions lie on tp (0.6 µm² more junction than on tn), but making those junctions equal in the netlist left H2 at −83.9 dBc. Still to test are the wiring on each pair's bottom plates (about 54 fF a plate, against the switch junctions alone in the schematic) and the larger unit (14.42 fF against 13.98 fF). The first three runs used the first compact core and the array before a vss track went in beside vgp, the last the pair of commit e9fa8a4. Two faults of the pair were mended on the way: the kit's antenna diodes on the core's gates stalled ngspice's operating point (a Metal4 hop on each gate riser replaced them), and Magic gave one gate track an infinite capacitance where it stood 0.03 µm from a Metal2 riser, which made ext2spice loop without end.

**The OTA's parameters took the model further from the transistors.** With both leaves drawn the transistors read 0.5007 Vpp at typ, the model 0.4985 Vpp and the model with an ideal OTA 0.5018 Vpp, so the goal model_ota_effect_pct reads +0.21 points. The model already takes the biquad's capacitors from the extracted core. Not fixed yet.

## Analog core

**Gain of 44.6 dB in the first folded cascode.** The sg13_lv NMOS gives gm/gds of only 15 to 40 at the drain voltages available. Fix: each NMOS cascode is regulated by a booster.

**An NMOS common-source booster parked the folding node at one VGS,** 0.33 to 0.36 V at slow, which left the cascode no room at the low end of the swing. Fix: a PMOS-pair booster referenced to vbnc, an I·R voltage that tracks VDS,sat.

**The PMOS booster pair went into triode,** because its output could not reach the cascode gate. Fix: a narrow pair with its well on vdd and a wider NMOS cascode with a lower VGS.

**1e12 Ω DC paths in ota_loop let switch and gate leakage pull the virtual grounds to 0.6 V,** and the operating point failed. Fix: 1 MΩ in the operating point and 1e15 Ω in the AC analysis (ngspice `ac=` on the resistor).

**An unbounded common-mode servo in ota_loop drove cmc to −57 V,** a solution held up by gate leakage. Fix: the servo is limited with tanh.

**Mirror ratios left cmc 38 mV away from vbn,** which shows up as an output common-mode error. Fix: the vbn and cmc shares of the folding sinks were resized.

**Stage 1 settled in 55.6 ns at slow with a 110 µA tail,** against the 40 ns target. Fix: the OTA was scaled by 1.5 and the input pair widened (38.9 ns, integrator_settle at slow).

**The hold-phase margin was 62.6 to 64° at fast.** Fix: a faster booster and 56 fF of cap_cmim on each OTA output.

**Gain at the ends of the swing was 59 to 60 dB at hot_low.** Fix: half the current density in the PMOS devices and a wider NMOS cascode.

**The start-up node sat at 0.27 V at slow,** so the kick device leaked into the core and moved the reference by 0.8 percent. Fix: a stronger sense NMOS (8/0.5 µm) and a weaker pull-up (0.3/16 µm). The node now sits at 3 mV.

## Switches and clocks

**The first switch sizes were wrong.** They were scaled from 1 µm devices, but the kit's NMOS gets stronger per µm with wider fingers, and single fingers of 100 µm or more give wrong on-resistances (270 kΩ for a 158 µm PMOS that reads 170 Ω in 32 fingers). Fix: the tgate splits each device into fingers of at most 2 µm, and every size was checked on the tgate itself.

**Weight-driver complement skew was 107 ps at slow,** from minimum-size inverters. Fix: inverters near unit fanout and NAND gates scaled to match (70 ps).

**The first clock generator missed its timing,** with p1 to p1d at 1.05 to 1.2 ns and a gap of 1.08 ns at fast. Fix: delay inverters at L = 0.7 µm and gap inverters at L = 1.8 µm.

**The gap chains drove their own nodes beyond the rails.** Each gap chain was two inverters at L = 1.8 µm, the second loading the first with its large gate. The fast input edge coupled through the first inverter's gate-drain charge, so its output rose to 1.59 V before falling, and that edge pushed the second output to −0.22 V (clockgen bench at typ, gear at reltol 1e-4). Fix: each delay stage is a weak inverter at L = 0.5 µm into a 5.5 × 5.5 µm cap_cmim (about 47 fF). The nodes now stay within 32 mV of the rails, and the clear gap is 1.92 ns at fast and 3.59 ns at hot_low.

## Crossings

**Switch Ron·C at slow was read with the nominal unit capacitor.** The tgate_ron bench multiplies each family's on-resistance by 13.98 fF at every corner, but cap wcs makes the unit 15.33 fF (slow, hot_low and fast_passives_slow) and cap bcs makes it 12.63 fF. With the corner's own unit the worst family at slow reaches 1.063 of its limit (reset short of OUTP to OUTN), and three more exceed theirs: the weight bottom plate to VCMI (1.043), the reset of the virtual grounds (1.022) and the output side of the F branch (1.015). At the three crossings every family stays within its limit (at most 0.875, at slow_passives_fast). Fix: the bench also prints rc_corner_over_limit_max with the corner's unit, held to 1 by the switch_rc_corner rows, and the four families were widened (reset short 4.7/7.4 µm, bottom plate to VCMI 0.9/0.3 µm in the weight array's generator and layout, virtual-ground reset 0.56/0.3 µm, F output side 5.4/8.6 µm). The worst family is now at 0.993 of its limit at slow.

**The stage 1 OTA has 60.8 dB of gain at fast_low,** below the 62 dB design target, though 5.8 dB above the 55 dB row. Hot with low resistors, the constant-gm bias lifts vbnc to 0.30 V, while VCM falls with the supply to 0.57 V. At the low end of the swing (0.42 V) the folding node sits at 0.28 V, so the NMOS cascode keeps only about 0.14 V. Not changed, because the row holds and a new OTA would move every generator figure.

## Model

**Icarus 13 mishandles a `case` on a string inside an automatic task.** vvp printed "%cmp/u operand width mismatch" for every name of the model's parameter file, kept the default of each parameter and still exited with status 0, so the first model run read the ideal OTA and biquad with the extracted weights. Fix: the parameter names are matched with an `if` chain, and the model bench fails on any ERROR or FATAL line of vvp.

**The model's defaults raced with its parameter file.** The default weights were set in an initial block, and the testbench loads the file from another initial block at time zero. Icarus happened to run the default first. Verilator ran the load first, so the defaults overwrote the extracted weights and the fundamental read 0.455 Vpp at slow and 0.550 Vpp at fast. Fix: every default is a declaration initializer, and a test runs the same file in both simulators.

**The model's sequencer never left its unknown state.** A testbench that declared `rst_n = 1'b0` gave the sequencer no falling edge at time zero, so every sign stayed unknown and the weighted input stayed zero. Fix: the testbenches leave RST_N unknown and then drive it low, as the generator bench gives its d_cosim sequencer a second reset pulse.

**The first settling fit took the larger step's slewing for its tail.** Fitted where the missing part of the step lay between 0.3 and 1e-4, the 3x step of integrator 1 at typ gave a time constant of 0.79 ns and a kick of 7,444, because that step slews for about 7 ns, overshoots by 2.5 percent and only then decays. Fix: the fit takes the last stretch of one sign, from its largest value down, under 1e-2 and over 1e-5, so an overshoot gives a negative kick (tests/test_model.py).

**A 3x step in the settling bench put the model at −65.6 dBc at 20 MHz, slow.** Its 192 mV output step slews and overshoots, and the model interpolates the kick between the two steps, so the kick swung from +2.1 to −2.9 across steps that integrator 1 never takes (its steps in the tone stay near 0.1 V). The transistors read −73.3 dBc there. Fix: the large step is 1.5x (96 mV). The model then reads −85.1 dBc at 20 MHz, slow, so it does not carry the transistors' 20 MHz third harmonic (datasheet, Model).

**The phase bench stopped before p2d rose at slow.** It measured the first clock and stopped 5 ns after the half clock, and at slow p2d rises 4.9 ns after p2 falls plus the half clock. The failed measure left the loss at minus half a clock, which the bench's range check refused. Fix: the bench stops 15 ns after the half clock.

**No block bench gave the virtual grounds' offset that makes H2.** Integrator 1 and 2 from the biquad's netlist with the twelve idle pairs lumped as in integrator_settle, under the real clock generator, read the inputs 16.3 mV under VCMI at the end of p2 after 12 clocks, still moving 1 mV a clock, where the generator reads 4.8 mV at typ, and the run took 36 s. The offset comes from the charge injection of the drawn array's own switches and drivers, which the lumped switches do not have. Not fixed: the model has no H2 term (signoff/pending, model_h2).

## Logic

**Icarus rejected `unique case`** with "sorry: qualities are ignored". Fix: plain `case`.

## Benches

**`let x = a > b` in an ngspice .control block** takes `>` as output redirection. Fix: `gt` and `lt`.

**ngspice's `vector(n)` holds 0 to n−1, not zeros,** which gave 28 false logic errors in the weight_driver bench. Fix: `0*vector(n)`.

**`meas` prints `name = value` lines,** which signoff would judge as figures. Fix: `meas` output is redirected to a file, or the values are found with vector operations.

**`meas` after `linearize` read the 1 ns grid,** so the sequencer's clock-to-output read as zero. Fix: measure before `linearize`.

**integrator_settle still carried the early switch estimates,** not the sizes of the biquad and the weight array, once it became a row of the crossings. Fix: the bench takes the final sizes, lumped for the weight pairs as in ota_loop (stage 1 at slow went from 38.9 to 34.6 ns).

**A reltol of 1e-7 in the tgate_ron DC sweep** made the operating point fail at slow. Fix: the default tolerance was kept.

## Weight array layout

**Narrow fingers failed Metal1 area and spacing.** The kit's generator draws the source and drain pads of a 0.3 µm finger at 0.063 µm² of Metal1, under the 0.09 µm² minimum, and a gate line 0.21 µm tall placed on the gate contact came 0.16 µm from them. Fix: the script adds 0.35 µm of Metal1 below each pad of a finger under 0.5 µm, and the gate line has the height and place of the generator's own contact (0.2 µm, starting at its lower edge), 0.185 µm from the pads.

**Full-width buses loaded every weight net with about 50 fF to its neighbour.** The first layout ran all 54 Metal3 tracks the whole width of the block at 0.8 µm pitch, so each bottom-plate track coupled about 50 fF into the next one, and a P track beside an N track put that between the two virtual grounds. Fix: each track runs only between its own taps, the pitch is 1.2 µm, the P tracks are grouped apart from the N tracks, and vcmi separates vgp from vgn.

**Neighbouring columns made the sets differ by 0.31 percent.** With the weights interleaved column by column, a column's top plate coupled about 0.1 fF into the bottom plates of the column beside it, and the neighbours of each set's columns were different. The extracted w4 read 129.50, 129.30 and 129.10 fF for sets C, A and B. Fix: each weight side is one block of whole columns, with a dummy column between blocks, so every block of a weight has the same surroundings. The worst difference between sets fell to 0.012 percent.

**The first ratio bench took 5.8 minutes a run.** It stepped each pair through two clocks in a transient with a 0.1 ns print step, which also capped the time step. Fix: the bench holds the transfer path of each pair closed and reads its charge per volt from a 100 kHz small-signal analysis, 13 s a run, so 30 mismatch samples fit in CI.

**The references coupled into the virtual grounds on their own.** Driving VREFP and VREFN in the small-signal run moved 0.27 fF into each virtual ground with no pair selected, and the P and N figures of every pair differed by about 0.6 fF. Fix: the bench takes a run with no pair selected and subtracts it.

**Dropping the TopMetal1 strips between units made the sets differ more.** Taking each unit's top plate straight to the TopMetal2 strip, without the TopMetal1 strip across the gaps, lowered the unit by only 0.4 percent but let the TopMetal2 strips couple 16.5 aF into the plates of the block beyond each separator, and the sets then differed by 0.069 percent in w1. Fix: the TopMetal1 strips stay, and the TopMetal2 strip starts at the top unit.

**Every long bottom-plate track was on the P side.** The first order of the switch rows put each pair's switches on the side of its N block, so the P tracks came to 1,796 µm in all against 752 µm for N (from block centres to the centres of the switch groups), and the P virtual ground carried 48 fF more wiring in p2. Fix: the pairs are ordered so that both sides have 1,274 µm of track, counted the same way. 34 fF of imbalance is left, 13 fF of it from the riser order in the bot switches.

**Each pair's P and N bottom-plate tracks differ in length.** The switch rows were ordered so that the P and N tracks have the same total length over all pairs, but within a pair they differ by 14 to 160 µm, and b4's N track runs beside the vgp track. Together with the gate lines' small P/N imbalance, this gives the second harmonic of the drawn array (−90.7 dBc at typ, −87.4 dBc at fast), because the bottom plates carry their parasitics times the virtual grounds' offset from VCMI and a negative step crosses them. Not fixed yet: records balanced shows H2 at −123.3 dBc with the two sides made equal, and balancing each pair's tracks comes after the specification stands (datasheet, What the circuit adds).

## Biquad core layout

**Tap contacts failed DRC.** The kit's deck flagged Cnt.c and Cnt.g2 at the ends of the tap stripes, because Magic placed contact cuts flush with the diffusion edge. Fix: the diffusion is drawn 0.1 µm wider than the contact region.

**F read 0.7 percent high.** The top plates of B beside it coupled into F, which gave a Q error of −0.55 percent at typ. Fix: dummy columns on both sides of F, which brought Q to −0.30 percent.

**Integrator 1's outputs took unequal coupling from the output tracks.** With the first track order v1p took 16 fF from outp while v1n took 1.3 fF from outn. Fix: the P tracks are nested in the reverse order of the N tracks about a quiet middle track.

**Paired column sides traded one error for another.** At fast, drawing every capacitor's columns in same-side pairs (P, P, N, N) gave f0 −0.06 percent and Q −0.15 percent, but A rose to 0.24 percent against the weights' unit, and pairs for D and B alone gave Q +0.51 percent. The alternating order was kept.

**The strip floorplan kept integrator 1 from settling at slow.** The first drawn core put all its capacitors in one strip of 131 columns, with P and N columns alternating and every bus running the length of the strip. That put 489 to 496 fF of wiring on each virtual ground of integrator 1 and 628 to 637 fF on each of its outputs, much of it from P to N, where the parent had estimated 20 and 40 fF. Integrator 1's time constant at slow grew by about 1.57 times, and its output error at the end of the transfer phase read −0.277 percent against 0.08 percent. We first blamed the few femtofarads by which P and N differ, but a run with every P/N pair of wiring capacitors set to its mean moved H2 by 0.3 dB at most. Fix: a near-square leaf with P and N in cross-coupled blocks and buses of about 200 µm with vss shields, which took the error to −0.108 percent at slow but is not landed (the first compact leaves, in the Generator section).

**Every gate of the strip's north row failed the antenna rule.** The 20 gate polygons of rst, rstb, p1b and p2b on the virtual grounds were reached by tracks of several hundred micrometres, and the kit's antenna deck reported 100 items of Ant.b with ratios up to 1,043 against 200. signoff's drawn checks do not include the antenna deck, so nothing caught it. Fix: the kit's antenna deck as a bench with its own row, which lists the strip's items as open. Kit antenna diodes beside every gate stalled ngspice's operating point, so the compact core reaches each gate through a Metal4 hop and reads 0 items, but it is not landed.

## Extraction

**Merged fingers lost their junctions.** The first merged netlist dropped Magic's as, ad, ps and pd and let the kit compute them from w and ng, which assumes shared diffusion between fingers. The drawn switches are single-finger cells with no shared diffusion, and the ratio row moved by up to 0.026 points. Fix: tools/merge_fingers.py sums Magic's junction values over the fingers.

## Tools

**make run showed no progress under signoff.** Under signoff, whose runs have their standard input closed, ngspice printed no "Reference value" progress lines, so the progress reader never found one. Why ngspice leaves them out there was not traced. Fix: tools/run.sh reports the simulation's CPU time against that of the last complete run.

**The fit cannot tell a subharmonic from a start mode in 36 samples.** Three checks of the nine bins between the harmonics were tried on synthetic windows: the size of an extra sine and cosine pair with the pole fitted again, its significance against the residual's noise, and the THD shift it causes. A −80 dBc spur at f0/2 and healthy windows with a 0.5 to 5 percent start mode overlap in all three. Fix: none in the fit. The spur stays in tests/test_fit.py as an expected failure, and records late72 reads a late window of four periods with a plain DFT, whose bins between the harmonics show such a spur.
