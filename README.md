# Cobwave

Cobwave is an on-chip sine stimulus generator for the built-in self-test of filters and ADCs, in IHP SG13G2 (sg13_lv devices, 1.2 V). It delivers a 0.5 Vpp differential tone at one eighteenth of the clock (556 kHz at 10 MHz) from a DC reference. A switched-capacitor Fleischer-Laker low-pass biquad is driven by three interleaved sets of sine-weighted cap_cmim units. At every step the sets for the current step and the steps two ahead and two behind are connected, so the input charge is 1+2cos40° times the step's sine and the third harmonic of every weight error that the sets share cancels. Nothing is trimmed.

```
CLK ──► clockgen ──► p1 p1d p2 p2d (and complements) ──────────────┬──────────────┐
             │                                                      │              │
             └── p2 ──► sequencer (SystemVerilog, d_cosim)          ▼              ▼
RST_N, CANCEL ────────►   step q, sets C/A/B ── sel, sign ──► weight_driver    biquad switches
                                                                    │
VREFP, VREFN ──────────────────────────────────────────► weight_array (3 sets x 4 weights x 2 sides)
                                                                    │ charge
                                                                    ▼
                             bias ──► integrator 1 (ota + cmfb) ──► integrator 2 (ota + cmfb) ──► OUTP, OUTN
                   (constant gm, VCM, VCMI) ▲                                │
                                            └──── Fleischer-Laker feedback ◄─┘
```

## Results

The capacitor core is drawn: the weight array and the biquad core (the biquad's capacitors A, B, C, D and F with all their switches) are laid out in Magic from one unit table, extracted by Magic with parallel fingers merged (build/extracted_merged/, signed off against the schematic by signoff), and simulated in the whole generator with every other block from its schematic, in ngspice 45 with the kit's models. The block figures come from the schematic, the model figures from the real-number model with its parameters simulated at the same corner, and the logic and flow figures from Icarus and the kit's OpenROAD flow. Every figure below is from the clean-clone run of .ci/run named at the end of this page unless its row says otherwise. The generator bench presets both integrators to the ideal steady state, starts its 36-sample window 10 clocks after the first step, and reads THD, the harmonics and the fundamental from the periodic part of the window, a least-squares fit of the harmonics and the biquad's own decaying pole pair (doc/blocks/measure.md). The plain DFT of the same window, which still holds the start, is printed beside them.

| Row (figure) | Limit | typ | slow | fast | hot_low | View |
|---|---|---|---|---|---|---|
| THD, generator.thd_dbc (rows thd, thd_typical) | ≤ −60 dBc | −85.72 dBc | −82.18 dBc | −85.82 dBc | −85.11 dBc | both leaves extracted |
| Fundamental, generator.fund_vpp | 0.475 to 0.525 Vpp | 0.5007 Vpp | 0.5013 Vpp | 0.4999 Vpp | 0.4988 Vpp | both leaves extracted |
| Second harmonic, generator.h2_dbc (own row h2, open) | ≤ −100 dBc | −99.2 dBc | −86.1 dBc | −105.8 dBc | −93.8 dBc | both leaves extracted |
| THD with mismatch, 5 fixed seeds at typ, worst (thd_mismatch) | ≤ −60 dBc | −83.49 dBc (samples −83.49 to −86.38) | | | | both leaves extracted |
| Fundamental with mismatch, 5 seeds at typ | | 0.4996 to 0.5016 Vpp | | | | both leaves extracted |
| Supply current, generator.idd_ma | ≤ 1.7 mA at typ | 0.767 mA | 0.584 mA | 1.101 mA | 0.946 mA | both leaves extracted |
| OTA DC gain in its integrator's load, worst stage (ota_gain) | ≥ 55 dB | | | | 62.9 dB (stage 1), 62.9 to 68.2 dB over all | schematic |
| Differential phase margin, worst (ota_pm) | ≥ 60° | | 66.1° (stage 1), 66.1° to 82.1° over all | | | schematic |
| CMFB phase margin, worst (cmfb_pm) | ≥ 45° | | 93.7° (stage 1), 93.7° to 97.1° over all | | | schematic |
| Bias start-up, worst (bias_startup) | ≤ 10 µs | | 0.815 µs | | | schematic |
| Model THD, model.thd_dbc (model_thd at typ) | ≤ −60 dBc | −85.85 dBc | −85.88 dBc | −85.66 dBc | −85.64 dBc | model |
| Model against thd_typical (goal model_agreement_db) | ≤ 3 dB | 0.16 dB | | | | model and extracted |
| H3 cancellation, model.h3_cancel_db, median of 101 draws | ≥ 20 dB | 31.11 dB | 31.08 dB | 31.14 dB | 31.08 dB | model, extracted weights |
| Model THD at 5 MHz (stretch model_thd_5mhz) | ≤ −75 dBc | −85.84 dBc | −85.87 dBc | −85.66 dBc | −85.64 dBc | model |
| Model fundamental, model.fund_vpp (own row) | 0.475 to 0.525 Vpp | 0.4985 Vpp | 0.4990 Vpp | 0.4976 Vpp | 0.4971 Vpp | model |
| Model against the transistors' fundamental (own goal) | ≤ 1 % | 0.43 % | | | | model and extracted |
| Model closer than with an ideal OTA (own goal, open) | ≤ 0 points | +0.21 points | | | | model and extracted |
| THD at 20 MHz (stretch thd_20mhz) | ≤ −60 dBc | | not measured: the fit refuses the window (signoff/pending) | | | both leaves extracted |
| Integrator 1's error at the end of its transfer phase (own row integrator1_settle, open) | ±0.08 % | | −0.277 % | | | both leaves extracted |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | Icarus |
| Flow setup / hold slack over slow and fast, 5 % derate | ≥ 0 ns | 1.64 ns / 0.12 ns | | | | OpenROAD flow |
| Flow violations after detailed routing | 0 | 0 | | | | OpenROAD flow |
| Clear phase gap, worst (phase_gap) | ≥ 1.5 ns | | | 1.92 ns | | schematic |
| Switch Ron·C, share of 0.5 ns, nominal unit / corner's unit, worst | ≤ 1 | | 0.906 / 0.993 | | | schematic |
| Weight driver logic errors / delay spread, worst | 0 / ≤ 100 ps | | | | 0 / 87.1 ps | schematic |
| Sequencer in ngspice, sequence and sign-rule errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | d_cosim |
| Weight ratio error, worst weight, set and side (weight_array ratio) | ≤ 0.5 % | 0.27 % | | 0.30 % | | weight array extracted |
| Weight difference between sets (weight_array set_difference) | ≤ 0.15 % | | | 0.014 % | | weight array extracted |
| w4 of set A / set B against set C, sigma of 30 samples | ≤ 0.2 % | 0.136 % / 0.137 % | | | | weight array extracted |
| Weight array area (own goal, open) | ≤ 30,000 µm² | 44,626 µm² | | | | layout |
| Biquad core f0 / Q against the design, worst (biquad_core) | ±0.35 % | | | 0.317 % / −0.327 % | | biquad core extracted |
| Biquad core A against 117 weight units, worst side | ±0.2 % | | | 0.088 % | | both leaves extracted |
| Biquad core area (no limit) | | 76,505 µm² | | | | layout |
| Plain DFT of the same window, THD (not a row) | | −60.9 dBc | −69.1 dBc | −56.6 dBc | −64.4 dBc | both leaves extracted |

The weight array, the biquad core and their planted faults pass DRC and LVS in their own configurations. All five planted faults are caught: the NMOS cascode gates on vbpc (ota_gain), the boosters' loads wired as diodes (model_fundamental), CANCEL taken from the first synchronizer stage (logic_bench), the dummy ring's top-plate tie left out of the weight array (LVS) and one unit taken out of F in the unit table (the biquad core's q_error, which LVS cannot see).

The ideal charge equations give −86.15 dBc. At typ and fast the drawn core lands within 0.5 dB of it, with the fundamental within 0.3 percent of 0.5 Vpp at every corner, where the earlier view (drawn array against a schematic biquad) read up to 0.5137 Vpp. The redrawn array, with P and N wired alike, took the second harmonic from −90.7 to −106.1 dBc at typ with the biquad still a schematic (records tone, typ). The drawn biquad core brings it back to −99.2 dBc at typ and −86.1 dBc at slow, where H3 also rises to −93 dBc, so the drawn leaves miss the own h2 row of −100 dBc at three corners. The strip floorplan loads integrator 1 with about 490 fF on each virtual ground and 630 fF on each output, so integrator 1 no longer settles at slow (−0.277 percent against the own row's 0.08 percent); the P/N differences of a few fF are not the cause (doc/failures.md). A first pair of compact leaves (13,688 and 46,867 µm²) brought integrator 1 to −0.108 percent but read THD −84.01 dBc at typ and −81.80 dBc at slow, and at fast the fit refused its window (CI run of commit e9fa8a4), so it is not landed and the strip leaves stay. Runs outside CI place the second harmonic of that pair in the drawn weight array. The h2 row, integrator 1's settling and the capacitor core's targets stay open in signoff/pending. The sequencer runs in d_cosim and its current is not in the supply figure, and the flow's power report puts its share near 40 µA at 10 MHz.

signoff/pending, which CI prints, lists everything still open with its reason.

## Getting started

Two commands set everything up on a machine with the design environment: `make deps` installs the Python packages that the project imports (numpy, pytest, matplotlib) with pip, and `make all` builds the sequencer, checks the generated netlists against their generators, draws both leaves with Magic and extracts them. `make run` then runs the generator once (below). The design environment provides the tools: ngspice 45 with the XSPICE d_cosim code model and Icarus Verilog (ivlng), iverilog and vvp, Verilator, Magic, Netgen, KLayout, openroad and yosys, OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk) and `signoff`.

`signoff` is the sign-off command of the design environment, installed with it, and a required tool. It runs the project's benches at the locked corners, checks the drawn leaves (DRC, LVS, extraction), applies the planted faults, and judges every figure against the specification's limits, which are copied unchanged into signoff/*.limits.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the design is not signed off.

Some words used here and in the docs:

| Word | Meaning |
|---|---|
| row | a figure held to a limit in a configuration ([[spec]]); the specification's rows are in the locked limits files |
| own row | a row of the project's own, not in the specification, for example the generator's second harmonic (h2) or the biquad core's pole rows |
| goal | a figure computed from rows and held to a bound ([[goal]]), such as the model's agreement with the transistors, or an own aim such as the weight array's area |
| record | a recorded run outside CI (`make records`), such as a tenfold tighter reference, a longer settle or a start from zero, whose figures the docs quote with its name |
| view | where a figure comes from: the model, a schematic, or an extracted layout |

| Command | What it does |
|---|---|
| `make run` | checks the kit and the tools, runs the generator once at typ and 10 MHz on both drawn leaves (about 15 CPU-minutes), reports progress every minute, keeps the result in build/run once it is complete and ends with a summary in words |
| `make tone-plot` | copies the tone plot of the last complete `make run` to doc/tone_typ.png |
| `make test` | what CI runs: builds everything from source, runs the unit tests and `signoff run` whole on signoff/cobwave.toml, signoff/weight_array.toml and signoff/biquad_core.toml |
| `make layout` | draws both leaves with Magic (build/layout/) and renders doc/weight_array_layout.png and doc/biquad_core_layout.png with KLayout |
| `make ratio-spread` | runs the weight array's ratio bench on the extracted layout for 30 mismatch seeds at typ and prints the spread (2 to 5 minutes) |
| `make crossings` | the short block benches at the three crossing corners (signoff/crossings.toml, not in CI) and again at slow, about 20 minutes on two cores |
| `make records` | the recorded runs outside CI: the generator at reltol 1e-4 at every corner and sample, settles of 15 and 100 clocks, a late four-period window, power-up from zero, starts from reset, signoff's own extraction, the biquad with m= capacitors, the array's schematic, 5 MHz and vref = 0.125 V, a 10 mV offset, the crossed ratio path, reset in mid-tone, the integrators' settling and the model bench tightened and at 20 MHz; about 20 CPU-hours |
| `make ota-spread` | OTA gain and offset over 30 fixed mismatch seeds at typ, about 23 minutes, not in CI |
| `make logic` | the sequencer's self-checking testbench and reset test inside the model, in Icarus (build/logic), a second |
| `make flow` | the sequencer through the kit's OpenROAD flow at 20 MHz and its timing at the slow and fast corners (build/flow), about 100 CPU-seconds |
| `make model-plots` | the model bench at typ and slow, then doc/model_thd_clock.png and doc/model_h3_cancel.png, about 2 minutes |

The circuit is hand-written SPICE under spice/, one block a file, and the sequencer is rtl/sequencer.sv. spice/capacitor_units.txt holds the unit capacitor and every unit count, which the netlist generators and both layout scripts read. model/cobwave.sv is the real-number SystemVerilog model for chip simulations. doc/datasheet.md describes the design, its ports, timing and capacitor table, the model and its parameters, and doc/blocks/ holds each block's notes.

## CI

CI runs .ci/run, which installs what it uses, calls `make test` and prints its wall time and CPU time at the end. The clean-clone run of commit 8eeceb0, beside a copy of ../shared with an empty HOME on this 8-core machine and nothing else running, passed in 1,585 s (26.4 minutes) of wall time and 9,630 s (160.5 CPU-minutes) of CPU time, against CI's budget of 45 minutes and 200 CPU-minutes, with SIGNOFF OPEN on signoff/cobwave.toml, signoff/weight_array.toml and signoff/biquad_core.toml, whose open items are the ones in signoff/pending. The table's figures are from that run. Its THD, fundamental, mismatch, supply current and H2 at slow, read against the clean-clone run of commit e2f4957 (1,710 s and 10,390 s), are the same to the printed digits; the two commits' netlists differ in one comment. Against the earlier run of commit 2fed1dc (2,034 s and 186 CPU-minutes, with a reference run sharing the machine) its generator figures moved by at most 0.07 dB of THD and 2.4 dB of H2 (at fast, −105.8 against −108.2 dBc), since the fit now reports no harmonic below its own floor, and it adds integrator 1's settling bench at four corners. The clean-clone run of commit e9fa8a4, with the first compact leaves, failed in 1,596 s (27 minutes) of wall time and 9,986 s (166 CPU-minutes) of CPU time, because the fit refused the window at fast. Later commits change only the documents and the reset switch's comment in the biquad core's netlist. On a 2-core machine the same work comes to about 80 minutes, counted from the CPU time.

Nearly all of it is the ten generator runs, which go in one wave with two jobs more than cores. Each run is now 48.5 clocks, a settle of 10 clocks and 36 samples after the 2.5 clocks of reset and idle, where it was 43.5 with a 5-clock settle. Each prints its Newton iterations (`rusage` in benches/generator.sp).

| Generator run (CI, commit 2fed1dc) | Clocks | Newton iterations | Analysis time, 10 runs on 8 cores (s) | CPU, estimated (min) |
|---|---|---|---|---|
| typ | 48.5 | 79,685 | 1,175 | 15.0 |
| slow | 48.5 | 82,662 | 1,197 | 15.6 |
| fast | 48.5 | 84,809 | 1,263 | 16.0 |
| hot_low | 48.5 | 84,465 | 1,268 | 15.9 |
| typ, mismatch samples 1 to 5 | 48.5 each | 81,048, 84,702, 83,134, 82,655, 82,531 | 1,210, 1,260, 1,204, 1,256, 1,193 | 15.3, 16.0, 15.7, 15.6, 15.5 |
| slow, 20 MHz | 48.5 | 81,861 | 1,070 | 15.4 |

The ten runs took 827,552 Newton iterations, against 731,927 for the 43.5-clock runs with the array alone drawn and the biquad from its schematic. The five clocks of longer settle account for 11.5 percent, so the extraction of the biquad core added about 1.5 percent of iterations. Merged, the core simulates the 60 devices of its schematic. On signoff's own extraction, with one MOSFET a finger (1,593 MOSFET lines in the generator's netlist against 523), a 43.5-clock run at typ took 71,028 iterations and 1,325 s of analysis time against 71,586 iterations and 1,001 s on the merged netlist, both with other runs on the machine, and read THD −85.28 against −85.36 dBc and 0.50073 against 0.50079 Vpp (records magic_extraction against `make signoff` on commit f912f05, both with the earlier 5-clock settle). ngspice's analysis time is elapsed time, so the CPU column is estimated from the iterations at 11.3 ms of CPU an iteration, the figure of ten earlier profiles at 10 jobs with their parsing and operating points included; the ten runs come to about 156 of the 186 CPU-minutes. The model bench is about 45 CPU-seconds a corner, run at four corners and again at four for its planted fault, the two leaf configurations about 3 CPU-minutes, the OpenROAD flow about 100 CPU-seconds, the logic testbenches a second, and the unit tests 14 s.

`make run` on a clean clone took 12 min 29 s of wall time and 748 s of CPU at typ on the drawn array with the biquad from its schematic, with one other simulation on the machine. It has not been timed on the drawn core.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block netlists and the unit table capacitor_units.txt; weight_array.sp and biquad_core.sp are written by tools/weight_array.py and tools/biquad_core.py |
| layout/ | Magic scripts that draw the weight array and the biquad core from the kit's generators, and the flat extraction of a drawn leaf |
| rtl/ | the step sequencer |
| model/ | the real-number model of the generator |
| tb/ | the sequencer's self-checking testbench and reset test around the model |
| flow/ | the sequencer's OpenROAD flow settings, constraints and timing script |
| benches/ | ngspice decks, one a bench, in benches/model/ the model bench's block decks and testbenches, and in benches/records/ the configurations of the recorded runs and the mismatch spread |
| measure/ | THD measurement of the generator bench (the fit of the window's periodic part), ratio measurement of the weight array, the biquad core's capacitors and pole, and the model bench (measure/model.py) |
| signoff/ | configurations (cobwave.toml for the generator, weight_array.toml and biquad_core.toml for the drawn leaves, crossings.toml for the short benches at the crossing corners, outside CI), the copied limits and the pending list |
| tests/ | unit tests of the measurements and of the capacitor table, their inputs in tests/cases/, planted faults in tests/faults/ |
| tools/ | the unit table's reader, netlist generators of the weight array and the biquad core, the merging of parallel fingers in an extracted netlist, make run's script and summary, capacitor design equations, tone plot, layout picture, weight limits and their spread, and the P/N balancing of the extracted array for a recorded run |
| doc/ | datasheet, block notes, design review table, design failures |
