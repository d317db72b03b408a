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

The generator figures below come from the drawn weight array, extracted by signoff, with the rest of the circuit simulated from its schematic in ngspice 45 with the kit's models. The block figures come from the schematic. They are the figures of the clean-clone run of .ci/run on commit CICOMMIT (`signoff run signoff/cobwave.toml`). The generator bench presets both integrators to the ideal steady state, starts its 36-sample window 5 clocks after the first step, and reads THD, the harmonics and the fundamental from the periodic part of the window, a least-squares fit of the harmonics and the biquad's own decaying pole pair (doc/blocks/measure.md). The plain DFT of the same window, which still holds the start, is printed beside them. The fitted figures agree with a 100-clock settle within 0.2 dB at every corner and with the start from reset within 0.1 dB at typ and fast, and reference runs at reltol 1e-4 move THD by at most 0.23 dB and every harmonic within 10 dB of the largest by less than 1 dB at every corner, on every mismatch sample and at 20 MHz (doc/datasheet.md, Performance).

| Row | Limit | typ | slow | fast | hot_low |
|---|---|---|---|---|---|
| THD, generator.thd_dbc | ≤ −60 dBc | −84.65 | −85.62 | −83.57 | −85.77 |
| Fundamental, generator.fund_vpp | 0.475 to 0.525 Vpp | 0.5130 | 0.5118 | 0.5137 | 0.5098 |
| THD with mismatch, 5 fixed seeds, worst | ≤ −60 dBc | −82.87 | | | |
| Supply current, generator.idd_ma | ≤ 1.7 mA at typ | 0.756 | 0.574 | 1.090 | 0.936 |
| Clear phase gap, clockgen.clear_min_ns | ≥ 1.5 ns | CLEAR_TYP | CLEAR_SLOW | CLEAR_FAST | CLEAR_HOT |
| Switch Ron·C with the corner's unit, tgate_ron | ≤ 1 | RC_TYP | RC_SLOW | RC_FAST | RC_HOT |
| THD at 20 MHz (stretch), generator.thd_dbc | ≤ −60 dBc | | −73.31 | | |
| plain DFT of the same window, THD (not a row) | | −59.4 | −61.2 | −53.2 | −61.3 |
| THD on the array's schematic (records generator_schematic, not a row) | | −86.22 | −86.03 | −86.23 | −86.12 |

The ideal charge equations give −86.15 dBc. What the circuit adds at 10 MHz is a second harmonic of −90.7 dBc at typ and −87.4 dBc at fast, from a P/N asymmetry of the drawn array's bottom-plate wiring and gate-line couplings, which records balanced removes (H2 −123.3 dBc). At 20 MHz integrator 1 no longer settles, which gives H3 and H5. The supply current excludes the sequencer, which runs in d_cosim. The rows on the real-number model, the logic bench and the digital flow have no bench yet and stand in signoff/pending, together with the model's and the logic's planted faults and the harmonics not yet named, so the run ends in SIGNOFF OPEN. signoff/weight_array.toml ends in SIGNOFF PASS.

## Using it

The circuit is hand-written SPICE under spice/, one block a file, and the sequencer is rtl/sequencer.sv. doc/datasheet.md describes the design, its ports and its capacitor table, and doc/blocks/ holds each block's sizing notes.

| Command | What it does |
|---|---|
| `make run` | builds the sequencer, runs the generator once at typ and 10 MHz on the extracted array (about 12 CPU-minutes on an idle core), prints the fitted and plain THD and amplitude and writes doc/tone_typ.png |
| `make test` | what CI runs: builds everything from source, runs the unit tests and `signoff run` whole on signoff/cobwave.toml and signoff/weight_array.toml |
| `make layout` | draws the weight array with Magic (build/layout/weight_array.gds) and renders doc/weight_array_layout.png with KLayout |
| `make ratio-spread` | runs the weight array's ratio bench on the extracted layout for 30 mismatch seeds at typ and prints the spread (2 to 5 minutes) |
| `make crossings` | the short block benches at the three crossing corners (signoff/crossings.toml, not in CI) and again at slow, about 20 minutes on two cores |
| `make records` | the recorded runs outside CI: the generator at reltol 1e-4 at every corner and sample, settles of 10 and 100 clocks, starts from reset, the biquad with m= capacitors, the array's schematic, the array with balanced P and N wiring, 5 MHz and vref = 0.125 V, a 10 mV offset, the ratio bench through the crossed path, reset in mid-tone and the integrators' settling; about 15 CPU-hours |
| `make ota-spread` | OTA gain and offset over 30 fixed mismatch seeds at typ, about 23 minutes, not in CI |

Both commands install the Python packages they use (numpy, pytest, matplotlib) with pip. They need these tools on the path: ngspice 45 with the XSPICE d_cosim code model and Icarus Verilog (ivlng), iverilog, Magic, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. `make layout` also needs KLayout for the picture.

`signoff` is a required tool. It is the project's sign-off command and judges every figure against the specification's limits, which are copied unchanged into signoff/cobwave.limits.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the design is not signed off.

CI runs .ci/run, which installs what it uses and calls `make test`, and prints its wall time and CPU time at the end. The clean-clone run of commit aeace51 passed in 7,341 s (122 minutes) of wall time and 50,434 s (841 CPU-minutes) on this machine (8 cores), while one reference run of the records shared the machine for its first 62 minutes and another for 98 minutes, with two short block runs. Nearly all of it is the ten generator runs, which go in one wave. This is over CI's budget of 200 CPU-minutes and 60 minutes of wall time: a generator run on the extracted array costs about 12,000 Newton iterations for each 7.5 clocks over 1,370 PSP transistors, and the one setting that halved it made the steps collapse (doc/datasheet.md, Simulation settings). The previous landing's CI took 89 minutes, and the project's CI passed commit 01f09c4 in 6,155 s. A clean-clone run of 01f09c4 on this machine was started later and stopped after 15 minutes, to give the recorded runs the machine; since aeace51 no file that CI runs has changed except the records' targets of the Makefile, the pending list and benches/generator.sp, whose start values for the nodes with no DC path moved into benches/no_dc_path.inc (the netlist that signoff writes from it was compared at fast and is the same but for comments), so its figures above still stand. A clean clone of 994d111 was checked with `make all record-decks`, the unit tests (40 passed) and `signoff run signoff/weight_array.toml` (SIGNOFF PASS, 47 s of wall time); `signoff run signoff/cobwave.toml` was not rerun. The 200 CPU-minute budget is out of reach with every generator row on transistors at this setting: even the 36 window clocks of the ten runs would cost about 210 CPU-minutes (signoff/pending, ci_budget).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block netlists; weight_array.sp and biquad_caps.sp are written by tools/weight_array.py and tools/biquad_caps.py |
| layout/ | Magic script that draws the weight array from the kit's generators |
| rtl/ | the step sequencer |
| benches/ | ngspice decks, one a bench, and in benches/records/ the configurations of the recorded runs and the mismatch spread |
| measure/ | THD measurement of the generator bench (the fit of the window's periodic part), ratio measurement of the weight array |
| signoff/ | configurations (cobwave.toml for the generator, weight_array.toml for the drawn array, crossings.toml for the short benches at the crossing corners, outside CI), the copied limits and the pending list |
| tests/ | unit tests of the measurements and of the capacitor table, their inputs in tests/cases/, planted faults in tests/faults/ |
| tools/ | netlist generators of the weight array and the biquad's capacitors, capacitor design equations, tone plot, layout picture, weight limits and their spread, and the P/N balancing of the extracted array for a recorded run |
| doc/ | datasheet, block notes, design review table, design failures |
