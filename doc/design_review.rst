Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the limits and the plan. They worked concrete cases through it by hand and reported each fault with its failing case. Later readings of the plan and a review of the first circuit added the cases from 13 on, and the review of the drawn array numbered its cases from 23, which the rows below keep. Cases 33 to 35 come from the second reading of the plan and bear on the model. Before the model landed, one reviewer who had no part in it read the model, its bench and its documents against the plan and the locked rows, by hand calculation and by runs of the model in Icarus and Verilator, and added cases 36 to 40. A review of the whole specification, once every row had landed, added cases 41 to 53, and a reading of the plan's later steps added cases 54 to 58; the interface work and later steps carry the cases marked so. The review of the drawn capacitor core added cases 59 to 69 from runs on the first drawing, and a reading of the next step added cases 70 to 75. The table keeps each finding, the fix and the test or run that covers it now. A run marked "not run yet" is still owed and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Integrator 1's inputs had no DC path, so the operating point left each OTA near a rail, and a mid-tone reset needed 230 clocks to ring down.
     - serious
     - While RST_N is low, reset switches tie the virtual grounds to VCMI and short the outputs of both integrators. The bench holds RST_N low for 20 clocks.
     - reset_midtone, recorded at typ: 227 mV before the reset, 0.07 mV two clocks after. The generator bench starts from a preset state, and benches/records/start230.sp starts from reset.
   * - 2
     - The start transient leaks 23 to 24 dB below its amplitude into bins 2 to 8, which the THD budget left out.
     - serious
     - The window starts 230 clocks after reset release and holds 36 samples.
     - The generator bench now reads the periodic part of its window with the start mode fitted out (finding 23). records start230 at fast, read with the fit, and window300 at typ, 300 clocks from reset and read with a plain DFT, agree with the 5-clock CI bench within 0.10 dB (datasheet, Start). start230 at typ is refused by the fit's pole bounds.
   * - 3
     - An OTA offset of 5 to 10 mV times the number of units switched per step gives a second harmonic of −70 to −64 dBc.
     - serious
     - Every pair switches at every clock. An unselected pair holds its top plates at VCM and goes straight, so 78 units a side reach integrator 1 at every step.
     - weight_array and weight_driver netlists; thd_mismatch row (5 seeds); offset10mv, recorded at typ on the present bench: H2 −98.8 dBc with 10 mV at OTA1's input.
   * - 4
     - With a constant-gm bias, VDS,sat at 85 C, low resistors and 1.14 V is 1.43 times typical, so the cascodes leave saturation.
     - serious
     - Corner hot_low (ss, 1.14 V, 85 C, res bcs, cap wcs). Integrator 1 at ±0.15 V a side, cascode lines from I·R in rppd.
     - every row at hot_low; ota_loop gain at both ends of the swing for both stages.
   * - 5
     - A transmission gate at VCM has close to zero overdrive at ss, 0 C, 1.14 V, so a switch sized from the plan reached 2 kΩ and 6 ns on the largest capacitor.
     - serious
     - Every switch family sized from the kit's model at its own node voltage at slow and hot_low, to Ron·C of at most 0.5 ns.
     - tgate_ron bench and its switch_rc row at every corner; thd and fundamental rows at slow and hot_low.
   * - 6
     - The CPU time of a generator run was estimated from too few timepoints a clock.
     - serious
     - A 20-clock timing run was made first (798 s). The generator bench presets the integrators, starts its window 5 clocks after the first step and fits the biquad's start mode out (finding 23), so a run is 43.5 clocks and about 70,000 Newton iterations.
     - the per-run iterations that each generator run prints; CI wall time and CPU time in the README.
   * - 7
     - The biquad capacitors were missing from the OTA load and settling budgets.
     - serious
     - A capacitor table with a 3 × 3 µm unit, A near 117 units, OTA budgets of 300 and 400 µA.
     - ota_loop rows under each integrator's load in both phases; integrator_settle, recorded at every corner.
   * - 8
     - The amplitude allowances filled the ±5 percent window before the typical offset was counted.
     - serious
     - Ratios from the design equations, every capacitor a whole number of units, spread budgeted at 4 percent.
     - fundamental row at every corner; tests/test_biquad_design.py checks the ideal amplitude of the netlist's ratios.
   * - 9
     - OTA gain variation, settling and charge injection add in amplitude at the third harmonic.
     - serious
     - THD budgeted a harmonic at a time.
     - generator bench prints h2_dbc to h8_dbc beside thd_dbc.
   * - 10
     - The supply table put the sequencer's current in generator.idd_ma, which never includes d_cosim logic.
     - minor
     - idd_ma is stated to exclude the sequencer.
     - supply_current row; datasheet note. The flow's power figure waits for the digital flow.
   * - 11
     - At 10 MHz the gap between p2 falling and p1 rising is short, so selects could not be held through the next p1.
     - minor
     - A select or sign changes only after its pair's gated p2 has opened and settles before p1 ends. A sign never changes while its set is selected.
     - sequencer_cosim bench and its sign_rule row, both CANCEL levels and a mid-run reset. The logic bench waits for the model.
   * - 12
     - A static gain-variation line of −72 dBc kept the model from the −75 dBc stretch row.
     - minor
     - Gain-variation budget of −85 dBc.
     - model_thd_5mhz stretch row, once the model exists.
   * - 13
     - Phase margin was checked in one unnamed clock state. In stage 1's hold phase the feedback factor rises above 0.9 and most of the 1.6 pF load disappears, so the unity-gain frequency rises over fourfold and a margin set in the transfer state can fall below 30°. Stage 2 behaves alike, and its output may carry 0 to 1 pF.
     - serious
     - ota_loop runs each stage in both static clock phases, and stage 2 with 0 and 1 pF on each output, and prints the lowest gain, differential margin and common-mode margin. The OTA carries 56 fF of cap_cmim on each output for the hold phase.
     - ota_loop rows ota_gain, ota_pm and cmfb_pm at every corner.
   * - 14
     - A ratio limit on the drawn weight array derived from THD alone (about 1.2 percent on w4) passes an array whose set A carries 0.5 percent more w4. THD hardly moves, but the improvement of the third harmonic falls to 19.7 dB, under the h3_cancel row.
     - serious
     - The weight array's own configuration holds the difference of each weight between the sets (0.15 percent, from h3_cancel) as well as its ratio (0.5 percent), both extracted at every corner, and the spread of the w4 difference over 30 fixed-seed mismatch samples.
     - weight_array rows set_difference, ratio, set_mismatch_a and set_mismatch_b; make ratio-spread (doc/blocks/weight_array.md).
   * - 15
     - The generator's THD was the simulator's, not the circuit's. At reltol 1e-3 gear integration put a third harmonic of −68 dBc into the preset bench at slow, and plain trapezoidal integration put a floor near −62 dBc into every harmonic at fast, while the ideal charge equations of the integer weights and biquad give −86.1 dBc.
     - serious
     - Gear at reltol 1e-3 with a maximum step of a fiftieth of the clock. The false third harmonic came from gear's 10 ns steps through the settled part of each phase. On one deck gear at T/50 and trapezoidal steps damped to xmu 0.3 agree within 0.03 dB, while damped trapezoidal steps stop on the edge that ends the non-overlap gap. A figure counts only where a run at reltol 1e-4 moves THD, and every harmonic within 10 dB of the largest, by less than 1 dB.
     - generator rows in CI at the chosen setting; records tight, the same bench at reltol 1e-4, at the four corners, on the five mismatch samples and at 20 MHz, each of which meets the rule (datasheet, Convergence).
   * - 16
     - The generator converged only where it had been tuned. At slow the operating point failed with vref = 0.125 V, a run at 5 MHz stopped at 5.5 µs, and with the drawn array in place every operating-point method failed at slow.
     - serious
     - The operating point comes from a 1 µs transient from rest at the starting inputs (ngspice optran, no Newton, gmin or source stepping), with only the integrators' state preset. The per-corner node sets are gone. The gap chains of the clock generator drive MIM loads through weak inverters, so their nodes stay within about 30 mV of the rails, where the long-channel chain had gone 0.39 V above VDD and 0.22 V below ground.
     - the CI bench at every corner and sample on the drawn array, and records clock5mhz and vref125 at slow and fast on the present circuit, each of which gave a figure (datasheet, Performance). The start from reset failed its operating point at typ until it was given the generator bench's start values for the nodes with no DC path (list of design failures).
   * - 17
     - A whole CI run took 47 to 51 minutes and about 200 CPU-minutes on 8 cores, so a 2-core machine would pass CI's 120 minutes.
     - serious
     - The 7.5-clock profile shows that the cost is the Newton iterations times 1,370 PSP transistors, that every rejected step is a truncation rejection at the clock edges and that the sequencer's events add no iterations. A truncation factor of 20 halves the iterations but made the steps collapse, so it is not used. The fitted 5-clock settle (finding 23) cut a run from 139.5 to 43.5 clocks. The crossings run outside CI, and no row, corner or sample was dropped.
     - the profile table of the datasheet (Simulation settings); CI wall time and CPU-minutes of the clean-clone run in the README.
   * - 18
     - The datasheet compared a start from reset with trapezoidal integration against the CI bench with gear, and read the difference of 6 to 12 dB as a start effect.
     - minor
     - Starts are compared with one integration setting.
     - records start230, window300, settle10 and settle100 use the CI bench's setting, and each is read with the same fit (window300 with a plain DFT, 300 clocks after reset). They agree with the CI bench within 0.20 dB of THD (datasheet, Start).
   * - 19
     - A convergence test that asks every harmonic to hold within 1 dB can never pass, because the ideal even harmonics and H3 are zero and their printed values are the simulator's error.
     - serious
     - 1 dB on THD and on every harmonic within 10 dB of the largest, and every other harmonic at least 10 dB below the THD in both runs.
     - the Convergence table of the datasheet.
   * - 20
     - Passives against transistors cannot be an `at` of a locked corner, and a new corner in the main configuration would rerun the generator.
     - minor
     - A configuration of its own, signoff/crossings.toml, on the three locked crossing corners with the short block benches only.
     - `make crossings`, which runs signoff/crossings.toml outside CI; table in the datasheet.
   * - 21
     - `make run` also ran the 20 MHz point, because a simulation of the bench runs every `at` of its rows, and printed nothing for 34 minutes.
     - minor
     - `make run` pins the clock to 10 MHz and says what it runs and about how long before it starts.
     - `make run`.
   * - 23
     - The generator's THD in CI was mostly its own start. The preset carried the drawn array's 2.2 percent of extra amplitude into the window through the biquad's pole pair (28.6 clocks), so a plain DFT read −80.6 dBc at typ after a 100-clock settle, where the settled circuit reads −84.6 dBc, and those 100 clocks were most of every run.
     - serious
     - The figures come from the periodic part of the window: a least-squares fit of DC, harmonics 1 to 8 and the biquad's pole pair (measure.fit), with the plain DFT printed beside them. The window starts 5 clocks after the first step.
     - tests/test_fit.py; records settle10, settle100, start230 and window300 against the CI bench (datasheet, Start).
   * - 24
     - The CI budget was judged from CPU times taken while ten simulations shared eight cores.
     - serious
     - The budget is counted from clocks and Newton iterations. Every generator run prints its iterations and timepoints (`rusage`), and the README gives each run's clocks, iterations and CPU-minutes with the clean-clone totals.
     - README, CI time; datasheet, Simulation settings.
   * - 25
     - Each biquad capacitor was one cap_cmim with m = 305 to 6, whose units share one mismatch draw, so thd_mismatch saw each at the 0.33 percent of a unit.
     - minor
     - One instance a unit, written by tools/biquad_core.py into spice/biquad_core.sp (at first tools/biquad_caps.py into spice/biquad_caps.sp).
     - records generator_m (mismatch samples 1 and 2 with m=) against the CI's samples 1 and 2 (datasheet, Capacitor mismatch of the biquad).
   * - 26
     - The drawn unit carries 0.34 fF of wiring (+2.6 percent) while the biquad's capacitors are simulated from the schematic, so the fundamental sits 2.6 percent high and the margin to the upper limit is smaller than the plan's.
     - minor
     - The datasheet gives the margin at each corner and over the mismatch samples, with the cause. Drawing the biquad's capacitors from the same unit comes after the specification stands.
     - fundamental row; datasheet, Amplitude.
   * - 27
     - `make run` took about an hour on one core.
     - minor
     - The short start, and `make run` runs one 10 MHz run of the bench tone and says what it runs and about how long before it starts.
     - `make run` on a clean clone (README).
   * - 28
     - The start from reset is no steady state either. 228 clocks after the first step its start mode is still about −69 dBc, and a plain DFT read H5 and H7 1.1 to 1.4 dB under the ideal, which the datasheet took as the circuit's.
     - serious
     - The start from reset is read with the same fit, or at 300 clocks, and the short start is held to it. The datasheet's H5 explanation is withdrawn.
     - records start230 at fast and window300 at typ (datasheet, Start). start230 at typ is refused by the fit's pole bounds and listed as such.
   * - 29
     - Ten runs of 58.5 clocks cost about 200 CPU-minutes, the whole budget.
     - serious
     - A settle of 5 clocks, so a run is 43.5 clocks. The fitted figures agree with the 100-clock settle at every corner.
     - clean-clone CI totals and per-run figures in the README.
   * - 30
     - A residual compared with the smallest harmonic refuses every healthy run, and a free pole with no start mode wanders.
     - serious
     - The fit refuses on the noise floor that its residual implies, within 10 dB of the THD, and judges the pole (15 percent in damping, 3 percent in angle) only where the mode stands 20 dB above that floor. Otherwise it holds the design pole.
     - tests/test_fit.py (no start mode, a harmonic at zero, a weak mode with a distant pole, noise near the THD, a pole far from the design).
   * - 31
     - The model, started from the bench's preset, carries the same start error, and read with a plain DFT it would miss the agreement goal.
     - serious
     - measure.fit.fit_window is one function that reads the model's samples as it reads the transistors'.
     - model bench: the window from the preset, read with fit_window (datasheet, Model).
   * - 32
     - Repeating the biquad's capacitors leaves no m= for tools/biquad_design.py to read, so every generator measurement and three tests would fail.
     - minor
     - tools/biquad_design.netlist_caps reads both forms, and the design pole of the fit comes from it.
     - tests/test_biquad_design.py (both forms, a changed unit count, a missing subcircuit, a missing m=, a missing include).
   * - 33
     - A ratio limit derived from THD alone (about 1.2 percent on w4) passes an array whose set A carries 0.5 percent more w4 from routing. THD hardly moves, but h3_cancel falls to 19.7 dB in dBc once the model reads the extracted capacitances.
     - serious
     - The drawn array is held to the difference of each weight between sets (0.15 percent) as well as to its ratio. h3_cancel is read in dBc, each case against its own fundamental, and the model bench prints the drop in absolute H3 beside it.
     - weight_array rows set_difference, set_mismatch_a and set_mismatch_b; model bench, h3_cancel_db and h3_drop_db on the extracted capacitances.
   * - 34
     - No model row could see the block parameters. Finite gain is a linear leak that moves the amplitude, not the THD, an ideal model already agrees with the transistors' THD, and a gain slip to 45 dB leaves the model's THD near −68 dBc, inside −60.
     - serious
     - A row of the project's own on the model's fundamental at every corner (model_fundamental, 0.475 to 0.525 Vpp), a goal holding it within 1 percent of the transistors' fundamental at typ, and the model's circuit fault aimed at that row.
     - model bench; fault booster_load_diode (OTA gain 42 dB, model fundamental 0.455 Vpp, THD moves 1.8 dB).
   * - 35
     - model_thd_5mhz has no ``at``, so a model bench run at the corner's 10 MHz cannot give it.
     - minor
     - The model bench runs the clock generator's phase bench at 5 MHz as well, and runs the model at 5 MHz from reset for 20 tone periods, which gives thd_5mhz_dbc.
     - model bench, thd_5mhz_dbc at every corner.
   * - 36
     - The model set its default weights in an initial block, and a parameter file loaded from another initial block at time zero raced with it. Icarus ran them in the order that works. Verilator ran them the other way and kept the default weights, which gave 0.455 Vpp at slow and 0.550 Vpp at fast with the same file.
     - serious
     - Every default of the model is a declaration initializer, so a file read at time zero always wins.
     - tests/test_model.py runs the same parameter file in Icarus and Verilator and asks for the same samples.
   * - 37
     - The model's V1 is the negative of the circuit's, but integrator 1 applied the OTA's input error G(v) to it as measured on the circuit, which is right only for the odd terms. With k2 = 1e-4 the model would read H2 4.8 dB too high, and an offset would give a DC output of the wrong sign.
     - minor
     - Integrator 1 uses −G(−v). Today's benches give offset and k2 under 1 nV, so no figure moved.
     - model/cobwave.sv, integrate_first; the model bench's figures before and after the change.
   * - 38
     - The model with an ideal OTA and no settling meets every model row and the 1 percent goal (+0.44 percent at typ), so those alone do not show that the model uses the OTA's parameters, and settling moves nothing at 10 MHz.
     - minor
     - The bench prints the fundamental with an ideal OTA (fund_ideal_ota_vpp), and a goal of the project's own asks that the full model be closer to the transistors' fundamental at typ. The datasheet says what each parameter moves.
     - goal model_ota_effect_pct; datasheet, Model against the transistors.
   * - 39
     - The settling fit accepted a step response cut short: stopped at 40 ns, the typ wave gave τ = 2.38 ns and a kick of 9.8 instead of 2.91 ns and 2.24.
     - minor
     - The fit refuses a wave that stops before the bench's 110 ns.
     - tests/test_model.py (a truncated response).
   * - 40
     - The THD-against-clock plot read 20 periods from reset with the fit, which at 20 MHz biased THD by 0.45 dB, and the datasheet gave the −64.1 dBc of CANCEL low at zero error to the rounding of the weights, which has no H3 in one set.
     - minor
     - The plot reads two periods 600 clocks after reset. The −64.1 dBc is the extracted wiring (w1 + w2 against w4) with the units' mismatch.
     - make model-plots; datasheet, Model against the transistors.
   * - 41
     - In the model a reset that falls within about 6.6 ns after CLK falls brings the old output back for the whole reset (OUTP−OUTN 0.2329 V five clocks into reset, Icarus and Verilator).
     - serious
     - A reset cancels any pending output update.
     - Carried by the interface work that follows the drawn capacitor core (logic bench with a reset 2 ns after CLK falls); not run yet.
   * - 42
     - The model turns unknown inputs into plausible tones: CANCEL at X plays the CANCEL-low tone, RST_N at X holds the outputs at 0.6 V, a CLK glitch to X steps the sequencer, an open VREFP plays a large inverted tone.
     - serious
     - Unknown CLK, RST_N, CANCEL or a non-finite reference warns and drives both outputs to NaN until the next reset.
     - Carried by the interface work; not run yet.
   * - 43
     - The model has no limits: VREFP at 1.5 V gives 3.06 Vpp above the supply, VDD at 0 still plays, the OTA cubic is extrapolated and large steps never slew.
     - serious
     - Warn outside the specified ranges, clip to the OTA bench's swing, limit steps by the measured slope.
     - Carried by the interface work; not run yet.
   * - 44
     - The logic bench and the reset test run the model with ideal parameters, and the expected peak is the ideal model's own figure.
     - serious
     - A second run with a corner's parameter file, and the expected amplitude from the specification with a stated tolerance.
     - Carried by the interface work; not run yet.
   * - 45
     - The model's THD is the ideal floor at every clock (−85.90 dBc at 20 MHz, slow, where the transistors read −73.3 dBc).
     - serious
     - Carry the unsettled charge into the state, or state the model's validated clock range.
     - Carried by the interface work; not run yet.
   * - 46
     - The model bench cannot play CANCEL low. Checked by hand: model −77.29 dBc and 0.2021 Vpp against the transistors' −76.29 dBc and 0.2026 Vpp at typ.
     - minor
     - The model bench takes CANCEL as it takes the clock and the reference, and a record compares the mode.
     - Carried by the interface work; not run yet.
   * - 47
     - VREFP and VREFN have no interface specification, every amplitude figure rests on the bench's 100 Ω sources, and the reference switches were checked only in narrow bands (VREFN's switch at 60 to 68 kΩ at slow, 0.63 to 0.65 V).
     - serious
     - The reference's common-mode window and differential range are fixed first, and the array's reference, VCM and top-plate switches are sized over the whole window. The source impedance, the charge per clock and the CI bench at the interface limit follow in the interface work.
     - tgate_ron rows switch_rc and switch_rc_corner over the window's bands at every corner. The rest is carried by the interface work; not run yet.
   * - 48
     - The output, clock and supply are described by internal phases, and there is no power-down.
     - serious
     - Output, clock and supply in CLK terms with limits, and a power-down mode.
     - Carried by the interface work; not run yet.
   * - 49
     - doc/blocks/analog.md and the spread records gave H2 = −80.4 dBc for the 10 mV offset run, the datasheet and this table −98.8 dBc.
     - minor
     - The stale −80.4 dBc is corrected, and the 10 mV bound is derived again from the offset10mv record.
     - offset10mv record; doc/blocks/analog.md, Mismatch.
   * - 50
     - A subharmonic spur at f0/2 of −80 dBc is absorbed into the fit's free pole and moves THD by 0.8 dB with no refusal.
     - minor
     - No check of a 36-sample window tells such a spur from a start mode (three were tried on synthetic windows), so a late window of four periods is recorded and read by a plain DFT, which prints its largest bin between the harmonics (plain_spur_dbc).
     - records late72 at typ: largest bin between the harmonics −92.9 dBc; tests/test_measure.py (spur read back); tests/test_fit.py keeps the absorbed spur as an expected failure, listed in signoff/pending.
   * - 51
     - No whole-generator run starts without the .ic on the common-mode controls and the top plates.
     - minor
     - A power-up record of the whole generator from zero, with a supply ramp and no initial conditions, on the drawn leaves.
     - records powerup at slow and hot_low (benches/records/powerup.sp): −82.45 and −85.42 dBc, within 0.3 dB and 0.01 percent of the CI bench.
   * - 52
     - A second cancellation pair at ±3 steps multiplies H3 by −2 and undoes the cancellation; the spare columns held for it cost 40 percent of the array.
     - serious (plan)
     - The spare columns are dropped and the array is redrawn compact, with P and N wired alike. Finer weights are the later route to a lower floor.
     - weight_array.area_um2 and its goal in signoff/weight_array.toml.
   * - 53
     - make run: a wrong PDK_ROOT ends inside Magic without naming the path, twelve minutes pass with no output, an interrupted run deletes the last results and rewrites a tracked plot, and the result line does not say which THD is the circuit's.
     - minor
     - make run checks the kit and each tool first, reports progress, keeps its results in build/ until complete, and ends with a summary in words.
     - make run on a clean clone.
   * - 54
     - Magic gives every finger its own MOSFET, so each drawn leaf would raise a generator run's cost (the core's switches from 60 devices to about 710).
     - serious
     - Each drawn leaf is simulated from an extracted netlist of the project's own with parallel fingers merged, which signoff accepts where it matches the schematic and keeps Magic's capacitance.
     - signoff's extracted check on both leaves (signoff/weight_array.toml, signoff/biquad_core.toml); records magic_extraction at typ: −85.28 dBc and 0.50073 Vpp on signoff's own extraction against −85.36 dBc and 0.50079 Vpp merged, 5-clock settle.
   * - 55
     - Driving the reference through its datasheet limit breaks what reads it: the droop against the model's ideal reference, and a second decaying mode in the 5-clock window.
     - serious
     - The model carries the source, the preset includes the droop, and the limit is chosen with the fit's single mode in view. The capacitor core's 1 percent amplitude target is stated at the bench's 100 Ω.
     - Carried by the interface work; not run yet.
   * - 56
     - A pole row with limits from cost cannot catch a planted unit moved in D (0.17 percent of f0 and Q).
     - serious
     - The planted fault takes a unit out of F, and the pole rows hold the extracted core to the design equations' targets.
     - biquad_core fault (tests/faults/biquad_core_f_unit.patch).
   * - 57
     - The 12-bit grade's weights 11, 21, 28, 32 leave no margin at 3σ.
     - serious (plan)
     - Weights 12, 23, 32, 37 of 2 × 2 µm with a harmonic-by-harmonic budget.
     - Carried by later work on the test grade; not run yet.
   * - 58
     - A macro of 0.06 mm² cannot close with 0.06 mm² of capacitors alone.
     - serious (plan)
     - The macro's target becomes 0.08 mm² from a floorplan sum, with the decouplers the first place to look.
     - Carried by later work on the macro; not run yet.
   * - 59
     - The strip floorplan of the first drawn core (131 columns, P and N columns alternating, Metal3 tracks of up to 630 µm) loads each virtual ground of integrator 1 with about 490 fF and each of its outputs with about 630 fF of wiring, mostly P-to-N coupling. At slow THD reads −82.18 dBc and H2 −86.1 dBc. Setting every P/N pair of wiring capacitors to its mean moves them by 0.3 dB at most, so the loss is settling under the wiring load.
     - serious
     - Both capacitor leaves are drawn again as near-square common-centroid arrays with P and N in cross-coupled blocks, short buses with vss shields and the virtual-ground switches on the OTA side. The first such pair took integrator 1's error at slow to −0.108 percent but lost THD at typ (−84.01 dBc) and stopped the fit at fast in the CI run of commit e9fa8a4, so it is not landed yet (doc/failures.md).
     - integrator1_settle row in signoff/cobwave.toml; the generator at every corner (CI); open in signoff/pending.
   * - 60
     - The documents blamed the 8 fF P/N differences for H2, and the strip's tracks were not wired alike (unequal crossings, off-centre centroids).
     - minor
     - The text is corrected. The compact leaves copy their slices by translation with shields at both edges of every band (not landed yet).
     - Reading of the README, the datasheet, the block notes, doc/failures.md and signoff/pending.
   * - 61
     - The kit's antenna deck flags the 20 gate polygons of the core's north row (Ant.b, ratios up to 997 against 200).
     - serious
     - Every gate riser of the core reaches its long Metal3 phase track only through a short Metal4 hop, so the track joins the gate only when Metal4 is made. Kit antenna diodes were tried first and stalled the simulator's operating point (doc/failures.md). The hop is drawn in the compact core, which is not landed yet.
     - antenna rows of signoff/biquad_core.toml and signoff/weight_array.toml; the strip's items are open in signoff/pending.
   * - 62
     - The two capacitor leaves take 121,131 µm², 1.5 times the macro's 0.08 mm².
     - serious
     - Compact leaves with multi-finger switches, and area goals set from the floorplan sum (doc/blocks/floorplan.md). The first compact pair measured 13,688 and 46,867 µm² and is not landed yet.
     - area goal of signoff/weight_array.toml, open in signoff/pending.
   * - 63
     - The stretch point at 20 MHz and slow has no figure, because the fit refuses its window.
     - serious
     - A preset nearer the 20 MHz steady state or a window the fit accepts, confirmed by a late recorded window.
     - Carried by the work on the figures at the edges; not run yet.
   * - 64
     - Harmonics were reported below the fit's own floor, and a decaying mode of radius 0.9 a clock at −80 dBc passed as harmonics of about −106 dBc.
     - serious
     - Each harmonic's own floor is printed, and no harmonic is reported lower than it, with a note where the floor sets it.
     - tests/test_fit.py (test_a_fast_mode_beside_the_tone_is_read_no_lower_than_each_floor, test_each_floor_is_the_noise_that_its_harmonic_reads).
   * - 65
     - The model's agreement is judged at typ alone. At slow the transistors read −82.18 dBc and the model −85.88 dBc.
     - serious
     - The specification's row stays at typ, and an own goal holds the model within 3 dB at every corner.
     - Carried by the work on the figures at the edges; not run yet.
   * - 66
     - The model's OTA effect is its DC gain alone, and the transistors read 0.36 to 0.48 percent above the model, so the goal model_ota_effect_pct is open.
     - serious
     - The loop gain and F's charge measured in the circuit with the phases switching, and put into the model's parameters.
     - Carried by the work on the figures at the edges; not run yet.
   * - 67
     - tools/merge_fingers.py merged a netlist cut off before .ends without a word.
     - minor
     - It requires .ends and checks that capacitance, widths and junctions sum the same before and after the merge.
     - tests/test_merge_fingers.py (test_a_netlist_cut_off_before_its_ends_fails, test_the_sums_are_the_same_before_and_after, test_a_merged_netlist_whose_sums_differ_fails).
   * - 68
     - The generator bench at its CI setting stops with "Timestep too small" at typ, 8 MHz and VREF 0.30 V.
     - serious
     - Trace the device and node where the step collapses and mend the cause, without loosening tolerances.
     - Carried by the work on the figures at the edges; not run yet.
   * - 69
     - `make run` leaves out the supply current and H2, misstates its time, names a README section that does not exist, and the tone plot and some CI tables are from an earlier view.
     - minor
     - The summary, the estimate, the kit check in `make all` and the figures are brought up to the landed run.
     - Carried by the work on the figures at the edges; not run yet.
   * - 70
     - A row on summed wiring capacitance would count each unit's own plate wiring and D's feedback coupling, and its aims would be stricter than settling needs.
     - serious
     - The row is integrator 1's settling on the extracted leaves at slow, with its limit derived from THD.
     - integrator1_settle row in signoff/cobwave.toml (doc/blocks/analog.md, Integrator 1 on the drawn leaves).
   * - 71
     - The area sum could not close from the first goals (91,556 µm² before the smaller blocks).
     - serious
     - The floorplan sum names what closes it (the sequencer at 65 percent utilisation, the decouplers as PMOS capacitors) and sets the leaves' goals from what is left.
     - doc/blocks/floorplan.md.
   * - 72
     - Refusing a harmonic within 10 dB of its floor would break CI and lose the specification's figures of a run.
     - serious
     - A harmonic is reported no lower than its own floor, with a note, and no run is refused for it.
     - tests/test_fit.py, as for case 64.
   * - 73
     - With the virtual-ground switches on the OTA edge, integrator 1's virtual ground could run beside integrator 2's output, a coupling the static charge bench books as A while it moves Q by about 0.1 percent per fF.
     - serious
     - The two nets are kept apart in the compact core (0 fF between them in its extraction), which is not landed yet.
     - q_error and a_ratio rows of signoff/biquad_core.toml on the extracted core.
   * - 74
     - An antenna row that counts report items passes when the deck stops early, KLayout would run at every corner, and the extracted antenna diodes need to be in the schematics.
     - moderate
     - The bench fails without the deck's last-rule line in its log and runs with no_corners and its row at typ. The compact core protects its gates with Metal4 hops, which add no device, so the schematics need no diodes.
     - tests/test_antenna.py (test_a_cut_off_log_fails and the report tests); the antenna rows and their planted fault.
   * - 75
     - The plan's step for the compact core held about 1,000 CPU-minutes of runs, about three times a step's size.
     - serious (plan)
     - The step is split in two: the compact leaves, their rows and the generator on them first, then the figures at the edges (cases 63, 65, 66, 68 and 69).
     - plan
