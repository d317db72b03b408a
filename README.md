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

The generator figures below come from the drawn weight array, extracted by signoff, with the rest of the circuit simulated from its schematic in ngspice 45 with the kit's models. The block figures come from the schematic, the model figures from the real-number model with its parameters simulated at the same corner, and the logic and flow figures from Icarus and the kit's OpenROAD flow. They are the figures of the clean-clone runs of .ci/run on commits 2b52e64, ee3dccc and c2941e7, which gave the same figures (`signoff run signoff/cobwave.toml` and `signoff run signoff/weight_array.toml`) and ended in SIGNOFF PASS on both. The generator bench presets both integrators to the ideal steady state, starts its 36-sample window 5 clocks after the first step, and reads THD, the harmonics and the fundamental from the periodic part of the window, a least-squares fit of the harmonics and the biquad's own decaying pole pair (doc/blocks/measure.md). The plain DFT of the same window, which still holds the start, is printed beside them. The fitted figures agree with a 100-clock settle within 0.2 dB at every corner and with the start from reset within 0.1 dB at typ and fast, and reference runs at reltol 1e-4 move THD by at most 0.23 dB and every harmonic within 10 dB of the largest by less than 1 dB at every corner, on every mismatch sample and at 20 MHz (doc/datasheet.md, Verification of the figures).

| Row | Limit | typ | slow | fast | hot_low |
|---|---|---|---|---|---|
| THD, generator.thd_dbc (rows thd, thd_typical) | ≤ −60 dBc | −84.65 | −85.62 | −83.57 | −85.77 |
| Fundamental, generator.fund_vpp | 0.475 to 0.525 Vpp | 0.5130 | 0.5118 | 0.5137 | 0.5098 |
| THD with mismatch, 5 fixed seeds, worst | ≤ −60 dBc | −82.87 | | | |
| Supply current, generator.idd_ma | ≤ 1.7 mA at typ | 0.756 | 0.574 | 1.090 | 0.936 |
| OTA DC gain in each integrator's load, stage 1 / 2 | ≥ 55 dB | 67.0 / 67.2 | 68.0 / 68.2 | 63.9 / 64.6 | 62.9 / 63.7 |
| Differential phase margin, stage 1 / 2 | ≥ 60° | 66.2 / 78.0 | 66.1 / 82.1 | 66.3 / 76.2 | 66.4 / 80.8 |
| CMFB phase margin, stage 1 / 2 | ≥ 45° | 93.8 / 96.1 | 93.7 / 95.7 | 94.9 / 97.1 | 94.6 / 96.9 |
| Bias start-up | ≤ 10 µs | 0.785 | 0.815 | 0.745 | 0.810 |
| Model THD, model.thd_dbc (row at typ) | ≤ −60 dBc | −85.90 | −85.93 | −85.72 | −85.68 |
| Model against thd_typical, goal model_agreement_db | ≤ 3 dB | 1.26 | | | |
| H3 cancellation, model.h3_cancel_db, median of 101 draws | ≥ 20 dB | 31.12 | 31.06 | 31.12 | 31.10 |
| Model THD at 5 MHz (stretch), model.thd_5mhz_dbc | ≤ −75 dBc | −85.90 | −85.92 | −85.70 | −85.68 |
| Model fundamental, model.fund_vpp (own row) | 0.475 to 0.525 Vpp | 0.5117 | 0.5110 | 0.5122 | 0.5091 |
| Model against the transistors' fundamental (own goal) | ≤ 1 % | 0.24 | | | |
| Model closer than with an ideal OTA (own goal) | ≤ 0 points | −0.20 | | | |
| Logic bench failures, logic.failures | 0 | 0 | | | |
| Unknown outputs after reset, logic.unknown_outputs | 0 | 0 | | | |
| Flow setup / hold slack over slow and fast, 5 % derate | ≥ 0 ns | 1.64 / 0.12 | | | |
| Flow violations after detailed routing | 0 | 0 | | | |
| Clear phase gap, clockgen.clear_min_ns | ≥ 1.5 ns | 2.33 | 3.16 | 1.92 | 3.59 |
| Switch Ron·C, nominal unit / corner's unit (share of 0.5 ns) | ≤ 1 | 0.533 / 0.533 | 0.906 / 0.993 | 0.407 / 0.368 | 0.834 / 0.914 |
| Weight driver logic errors / delay spread | 0 / ≤ 100 ps | 0 / 12.9 | 0 / 22.4 | 0 / 9.2 | 0 / 22.9 |
| Sequencer in ngspice, sequence and sign-rule errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| THD at 20 MHz (stretch), generator.thd_dbc | ≤ −60 dBc | | −73.31 | | |
| Weight ratio error, worst weight, set and side (weight_array) | ≤ 0.5 % | 0.305 | | | |
| Weight difference between sets (weight_array) | ≤ 0.15 % | 0.011 | | | |
| w4 of set A / set B against set C, sigma of 30 mismatch samples | ≤ 0.2 % | 0.133 / 0.141 | | | |
| plain DFT of the same window, THD (not a row) | | −59.4 | −61.2 | −53.2 | −61.3 |
| THD on the array's schematic (records generator_schematic, not a row) | | −86.22 | −86.03 | −86.23 | −86.12 |

The weight array also passes DRC and LVS against spice/weight_array.sp. All four planted faults are caught: the NMOS cascode gates on vbpc (ota_gain), the dummy ring's top-plate tie left out of the layout (weight_array LVS), the boosters' loads wired as diodes (model_fundamental, the OTA at 42 dB and the model's tone at 0.455 Vpp) and CANCEL taken from the first synchronizer stage (logic_bench).

The ideal charge equations give −86.15 dBc. What the circuit adds at 10 MHz is a second harmonic of −90.7 dBc at typ and −87.4 dBc at fast, from a P/N asymmetry of the drawn array's bottom-plate wiring and gate-line couplings, which records balanced removes (H2 −123.3 dBc). At 20 MHz integrator 1 no longer settles, which gives H3 and H5. The model carries the extracted weights, the OTA's gain and its settling, but not that second harmonic, and it reads −85.0 dBc at 20 MHz, slow, where the transistors read −73.3 dBc. The supply current excludes the sequencer, which runs in d_cosim, and the flow's power report puts its share near 40 µA at 10 MHz. signoff/pending, which CI prints, still lists the harmonics that are not named and the model's missing second harmonic.

## Using it

The circuit is hand-written SPICE under spice/, one block a file, and the sequencer is rtl/sequencer.sv. model/cobwave.sv is the real-number SystemVerilog model for chip simulations, with the ports of the top level and its parameters from block simulations at each corner. doc/datasheet.md describes the design, its ports, timing and capacitor table, the model and its parameters, and doc/blocks/ holds each block's sizing notes, the logic testbenches and the digital flow.

| Command | What it does |
|---|---|
| `make run` | builds the sequencer, runs the generator once at typ and 10 MHz on the extracted array (about 10 minutes on a free core), prints the fitted and plain THD and amplitude and writes doc/tone_typ.png |
| `make test` | what CI runs: builds everything from source, runs the unit tests and `signoff run` whole on signoff/cobwave.toml and signoff/weight_array.toml |
| `make layout` | draws the weight array with Magic (build/layout/weight_array.gds) and renders doc/weight_array_layout.png with KLayout |
| `make ratio-spread` | runs the weight array's ratio bench on the extracted layout for 30 mismatch seeds at typ and prints the spread (2 to 5 minutes) |
| `make crossings` | the short block benches at the three crossing corners (signoff/crossings.toml, not in CI) and again at slow, about 20 minutes on two cores |
| `make records` | the recorded runs outside CI: the generator at reltol 1e-4 at every corner and sample, settles of 10 and 100 clocks, starts from reset, the biquad with m= capacitors, the array's schematic, the array with balanced P and N wiring, 5 MHz and vref = 0.125 V, a 10 mV offset, the ratio bench through the crossed path, reset in mid-tone, the integrators' settling, and the model bench with tenfold tighter transient block benches and at 20 MHz; about 18 CPU-hours |
| `make ota-spread` | OTA gain and offset over 30 fixed mismatch seeds at typ, about 23 minutes, not in CI |
| `make logic` | the sequencer's self-checking testbench and reset test inside the model, in Icarus (build/logic), a second |
| `make flow` | the sequencer through the kit's OpenROAD flow at 20 MHz and its timing at the slow and fast corners (build/flow), about 100 CPU-seconds |
| `make model-plots` | the model bench at typ and slow, then doc/model_thd_clock.png and doc/model_h3_cancel.png, about 2 minutes |

Both commands install the Python packages they use (numpy, pytest, matplotlib) with pip. They need these tools on the path: ngspice 45 with the XSPICE d_cosim code model and Icarus Verilog (ivlng), iverilog and vvp, Magic, openroad and yosys, OpenROAD-flow-scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. `make layout` also needs KLayout for the picture.

`signoff` is a required tool. It is the project's sign-off command and judges every figure against the specification's limits, which are copied unchanged into signoff/cobwave.limits.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the design is not signed off.

CI runs .ci/run, which installs what it uses and calls `make test`, and prints its wall time and CPU time at the end. The clean-clone run of commit c2941e7, beside a copy of ../shared with an empty HOME and nothing else on this 8-core machine, passed in 1,648 s (27 minutes) of wall time and 10,236 s (171 CPU-minutes) of CPU time, against CI's budget of 45 minutes and 200 CPU-minutes, with SIGNOFF PASS on both configurations and the same figures as the runs of commits 2b52e64 and ee3dccc before it (1,802 s and 188 CPU-minutes, 1,735 s and 181 CPU-minutes). Later commits change only the README. On a 2-core machine the same work comes to about 85 to 94 minutes. Nearly all of it is still the ten generator runs, which go in one wave with two jobs more than cores, with the same Newton iterations as in the run of commit 4899a61 (1,407 s and 172 CPU-minutes). Ten short generator profiles cost 2,111 CPU-seconds at 10 jobs and 2,168 at 8 jobs on this machine, with the same Newton iterations, so the Makefile keeps 10. The work added since is small and counted from its runs: the model bench is about 45 CPU-seconds a corner, run at four corners and again at four for its planted fault (about 6 CPU-minutes), the OpenROAD flow about 100 CPU-seconds, the logic testbenches a second, and the unit tests 13 s with the Verilator build of the model.

| Generator run (CI, commit 2b52e64) | Clocks | Newton iterations | Analysis time, 10 runs on 8 cores (s) | CPU, estimated (min) |
|---|---|---|---|---|
| typ | 43.5 | 71,933 | 1,156 | 13.5 |
| slow | 43.5 | 69,438 | 1,079 | 13.1 |
| fast | 43.5 | 73,390 | 1,167 | 13.8 |
| hot_low | 43.5 | 75,006 | 1,187 | 14.1 |
| typ, mismatch samples 1 to 5 | 43.5 each | 73,037, 74,400, 72,331, 74,607, 74,110 | 1,137, 1,172, 1,135, 1,170, 1,184 | 13.8, 14.0, 13.6, 14.1, 14.0 |
| slow, 20 MHz | 43.5 | 68,675 | 963 | 12.9 |

Each run prints its Newton iterations (`rusage` in benches/generator.sp), 731,927 in all. ngspice's analysis time is elapsed time, so the CPU column is estimated from the iterations at 11.3 ms of CPU an iteration, the figure of the ten profiles at 10 jobs with their parsing and operating points included, and the ten runs come to about 138 of the 171 to 188 CPU-minutes. `make run` on a clean clone took 616 s of wall time and 614 s of CPU, with one other simulation on the machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block netlists; weight_array.sp and biquad_caps.sp are written by tools/weight_array.py and tools/biquad_caps.py |
| layout/ | Magic script that draws the weight array from the kit's generators |
| rtl/ | the step sequencer |
| model/ | the real-number model of the generator |
| tb/ | the sequencer's self-checking testbench and reset test around the model |
| flow/ | the sequencer's OpenROAD flow settings, constraints and timing script |
| benches/ | ngspice decks, one a bench, in benches/model/ the model bench's block decks and testbenches, and in benches/records/ the configurations of the recorded runs and the mismatch spread |
| measure/ | THD measurement of the generator bench (the fit of the window's periodic part), ratio measurement of the weight array, and the model bench (measure/model.py) |
| signoff/ | configurations (cobwave.toml for the generator, weight_array.toml for the drawn array, crossings.toml for the short benches at the crossing corners, outside CI), the copied limits and the pending list |
| tests/ | unit tests of the measurements and of the capacitor table, their inputs in tests/cases/, planted faults in tests/faults/ |
| tools/ | netlist generators of the weight array and the biquad's capacitors, capacitor design equations, tone plot, layout picture, weight limits and their spread, and the P/N balancing of the extracted array for a recorded run |
| doc/ | datasheet, block notes, design review table, design failures |
