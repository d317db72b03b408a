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

The generator figures below come from the drawn weight array, extracted by signoff, with the rest of the circuit simulated from its schematic in ngspice 45 with the kit's models. The block figures come from the schematic. They are the figures of the clean-clone run of .ci/run on commit aeace51 (`signoff run signoff/cobwave.toml`). The generator uses gear at reltol 1e-3 with a maximum step of a fiftieth of the clock. A reference run at reltol 1e-4 agrees in THD (0.12 dB) and amplitude at slow, but H3 moves by 3.6 dB and H5 by 1.2 dB, so even slow does not meet the convergence rule, and the other corners and samples have no reference run (doc/datasheet.md, Simulation settings). The generator bench presets both integrators to the ideal steady state and takes its 36 samples from 100 clocks after the first step. That start leaves a residual of the circuit's own steady state in the window: the recorded starts from reset (records start230, same setting, extracted array) read 4.9 to 7.6 dB lower THD at every corner with the same amplitude within 0.04 percent, within 0.7 dB of the ideal charge equations' −86.1 dBc. The CI figures are therefore pessimistic, the bench misses the start rule, and signoff/pending holds it (doc/datasheet.md, Performance).

| Row | Limit | typ | slow | fast | hot_low |
|---|---|---|---|---|---|
| THD, generator.thd_dbc | ≤ −60 dBc | −80.6 | −80.9 | −78.4 | −81.6 |
| Fundamental, generator.fund_vpp | 0.475 to 0.525 Vpp | 0.5127 | 0.5117 | 0.5133 | 0.5097 |
| THD with mismatch, 5 fixed seeds, worst | ≤ −60 dBc | −77.2 | | | |
| Supply current, generator.idd_ma | ≤ 1.7 mA at typ | 0.756 | 0.574 | 1.090 | 0.936 |
| Clear phase gap, clockgen.clear_min_ns | ≥ 1.5 ns | 2.33 | 3.16 | 1.92 | 3.59 |
| Switch Ron·C with the corner's unit, tgate_ron | ≤ 1 | 0.533 | 0.993 | 0.368 | 0.914 |
| THD at 20 MHz (stretch), generator.thd_dbc | ≤ −60 dBc | | −69.3 | | |
| THD from reset (records start230, not a CI row) | | −86.6 | −86.8 | −86.0 | −86.5 |
| THD on the array's schematic (records generator_schematic, not a CI row) | | −86.0 | −85.8 | not run | not run |

The supply current excludes the sequencer, which runs in d_cosim. The rows on the real-number model, the logic bench and the digital flow have no bench yet and stand in signoff/pending, together with the convergence of the generator's figures, the CI bench's preset start, the CI time budget and the model's and the logic's planted faults, so the run ends in SIGNOFF OPEN. signoff/weight_array.toml ends in SIGNOFF PASS.

## Using it

The circuit is hand-written SPICE under spice/, one block a file, and the sequencer is rtl/sequencer.sv. doc/datasheet.md describes the design, its ports and its capacitor table, and doc/blocks/ holds each block's sizing notes.

| Command | What it does |
|---|---|
| `make run` | builds the sequencer, runs the generator at the typical corner on the extracted array (about an hour), prints THD and amplitude and writes doc/tone_typ.png |
| `make test` | what CI runs: builds everything from source, runs the unit tests and `signoff run` whole on signoff/cobwave.toml and signoff/weight_array.toml |
| `make layout` | draws the weight array with Magic (build/layout/weight_array.gds) and renders doc/weight_array_layout.png with KLayout |
| `make ratio-spread` | runs the weight array's ratio bench on the extracted layout for 30 mismatch seeds at typ and prints the spread (2 to 5 minutes) |
| `make crossings` | the short block benches at the three crossing corners (signoff/crossings.toml, not in CI) and again at slow, about 20 minutes on two cores |
| `make records` | the recorded runs outside CI: the generator at reltol 1e-4, starts from reset, a scaled preset, the array's schematic, 5 MHz and vref = 0.125 V, the ratio bench through the crossed path, reset in mid-tone and a 10 mV offset; hours of CPU time |
| `make ota-spread` | OTA gain and offset over 30 fixed mismatch seeds at typ, about 23 minutes, not in CI |

Both commands install the Python packages they use (numpy, pytest, matplotlib) with pip. They need these tools on the path: ngspice 45 with the XSPICE d_cosim code model and Icarus Verilog (ivlng), iverilog, Magic, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. `make layout` also needs KLayout for the picture.

`signoff` is a required tool. It is the project's sign-off command and judges every figure against the specification's limits, which are copied unchanged into signoff/cobwave.limits.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the design is not signed off.

CI runs .ci/run, which installs what it uses and calls `make test`, and prints its wall time and CPU time at the end. The clean-clone run of commit aeace51 passed in 7,341 s (122 minutes) of wall time and 50,434 s (841 CPU-minutes) on this machine (8 cores), while one reference run of the records shared the machine for its first 62 minutes and another for 98 minutes, with two short block runs. Nearly all of it is the ten generator runs, which go in one wave. This is over CI's budget of 200 CPU-minutes and 60 minutes of wall time: a generator run on the extracted array costs about 12,000 Newton iterations for each 7.5 clocks over 1,370 PSP transistors, and the one setting that halved it made the steps collapse (doc/datasheet.md, Simulation settings). The previous landing's CI took 89 minutes, and the project's CI passed commit 01f09c4 in 6,155 s. A clean-clone run of 01f09c4 on this machine was started later and stopped after 15 minutes, to give the recorded runs the machine; since aeace51 no file that CI runs has changed except the records' targets of the Makefile, the pending list and benches/generator.sp, whose start values for the nodes with no DC path moved into benches/no_dc_path.inc (the netlist that signoff writes from it was compared at fast and is the same but for comments), so its figures above still stand. A clean clone of 994d111 was checked with `make all record-decks`, the unit tests (40 passed) and `signoff run signoff/weight_array.toml` (SIGNOFF PASS, 47 s of wall time); `signoff run signoff/cobwave.toml` was not rerun. The 200 CPU-minute budget is out of reach with every generator row on transistors at this setting: even the 36 window clocks of the ten runs would cost about 210 CPU-minutes (signoff/pending, ci_budget).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block netlists; weight_array.sp is written by tools/weight_array.py |
| layout/ | Magic script that draws the weight array from the kit's generators |
| rtl/ | the step sequencer |
| benches/ | ngspice decks, one a bench, and in benches/records/ the configurations of the recorded runs and the mismatch spread |
| measure/ | THD measurement of the generator bench, ratio measurement of the weight array |
| signoff/ | configurations (cobwave.toml for the generator, weight_array.toml for the drawn array, crossings.toml for the short benches at the crossing corners, outside CI), the copied limits and the pending list |
| tests/ | unit tests of the measurements and of the capacitor table, their inputs in tests/cases/, planted faults in tests/faults/ |
| tools/ | netlist generator, capacitor design equations, tone plot, layout picture, weight limits and their spread, and what the preset start leaves in the window |
| doc/ | datasheet, block notes, design review table, design failures |
