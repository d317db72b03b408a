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

The generator and block figures below come from the schematic, simulated in ngspice 45 with the kit's models, with the weight array's wire loads taken from its extraction. The weight array is drawn and extracted, and its own configuration checks it (doc/blocks/weight_array.md), but the generator still simulates the array's schematic, and signoff/pending says why. They are the figures of the last clean-clone run of .ci/run that finished (commit 4a96013, `signoff run signoff/cobwave.toml`). The circuit has changed since in the clock generator, the wire loads and the operating point (doc/datasheet.md, Performance), and a clean-clone run of the present commit had not finished when this table was written. The generator bench presets both integrators to the ideal steady state and takes its 36 samples from 100 clocks after the first step (doc/datasheet.md gives the reason and the comparison with a start from reset).

| Row | Limit | typ | slow | fast | hot_low |
|---|---|---|---|---|---|
| THD, generator.thd_dbc | ≤ −60 dBc | −77.9 | −67.9 | −83.7 | −73.3 |
| Fundamental, generator.fund_vpp | 0.475 to 0.525 Vpp | 0.4989 | 0.4987 | 0.4983 | 0.4971 |
| THD with mismatch, 5 fixed seeds, worst | ≤ −60 dBc | −75.6 | | | |
| Supply current, generator.idd_ma | ≤ 1.7 mA at typ | 0.754 | 0.571 | 1.091 | 0.934 |
| OTA DC gain, stage 1 / 2, ota_loop | ≥ 55 dB | 67.0 / 67.2 | 68.0 / 68.2 | 63.9 / 64.6 | 62.9 / 63.7 |
| Phase margin, stage 1 / 2, ota_loop | ≥ 60° | 66.2 / 77.9 | 66.1 / 82.1 | 66.3 / 76.2 | 66.4 / 80.8 |
| CMFB phase margin, stage 1 / 2, ota_loop | ≥ 45° | 93.8 / 96.1 | 93.7 / 95.7 | 94.9 / 97.1 | 94.6 / 96.9 |
| Bias start-up, startup.settle_us | ≤ 10 µs | 0.785 | 0.815 | 0.745 | 0.810 |
| THD at 20 MHz (stretch), generator.thd_dbc | ≤ −60 dBc | | −60.6 | | |

The supply current excludes the sequencer, which runs in d_cosim. The rows on the real-number model, the logic bench and the digital flow have no bench yet and stand in signoff/pending, together with the generator on the extracted array, the convergence of its figures, the switch Ron·C at slow with the corner's own unit capacitor and the model's and the logic's planted faults, so the run ends in SIGNOFF OPEN.

## Using it

The circuit is hand-written SPICE under spice/, one block a file, and the sequencer is rtl/sequencer.sv. doc/datasheet.md describes the design, its ports and its capacitor table, and doc/blocks/ holds each block's sizing notes.

| Command | What it does |
|---|---|
| `make run` | builds the sequencer, runs the generator at the typical corner, prints THD and amplitude and writes doc/tone_typ.png |
| `make test` | what CI runs: builds everything from source, runs the unit tests and `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws the weight array with Magic (build/layout/weight_array.gds) and renders doc/weight_array_layout.png with KLayout |
| `make ratio-spread` | runs the weight array's ratio bench on the extracted layout for 30 mismatch seeds at typ and prints the spread (2 to 5 minutes) |
| `make crossings` | the short block benches at the three crossing corners (signoff/crossings.toml, which `make test` also runs) and again at slow, 16 minutes on two cores |
| `make records` | the recorded runs outside CI: the generator at reltol 1e-4, starts from reset, 5 MHz and vref = 0.125 V, reset in mid-tone and a 10 mV offset; hours of CPU time |
| `make ota-spread` | OTA gain and offset over 30 fixed mismatch seeds at typ, about 23 minutes, not in CI |

Both commands install the Python packages they use (numpy, pytest, matplotlib) with pip. They need these tools on the path: ngspice 45 with the XSPICE d_cosim code model and Icarus Verilog (ivlng), iverilog, Magic, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. `make layout` also needs KLayout for the picture.

`signoff` is a required tool. It is the project's sign-off command and judges every figure against the specification's limits, which are copied unchanged into signoff/cobwave.limits.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the design is not signed off.

CI runs .ci/run, which installs what it uses and calls `make test`, and prints its wall time and CPU time at the end. The last whole run that finished took 51 minutes of wall time on this machine (8 cores) and about 200 CPU-minutes, most of it in the ten generator runs. That run came before signoff/crossings.toml (12 minutes on two cores in `make crossings`) and signoff/weight_array.toml (about 2 minutes on two cores). The run of the present commit was not timed to its end, so its wall time and CPU-minutes are not recorded yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block netlists; weight_array.sp is written by tools/weight_array.py |
| layout/ | Magic script that draws the weight array from the kit's generators |
| rtl/ | the step sequencer |
| benches/ | ngspice decks, one a bench, and in benches/records/ the configurations of the recorded runs and the mismatch spread |
| measure/ | THD measurement of the generator bench, ratio measurement of the weight array |
| signoff/ | configurations (cobwave.toml for the generator, weight_array.toml for the drawn array, crossings.toml for the short benches at the crossing corners), the copied limits and the pending list |
| tests/ | unit tests of the measurements and of the capacitor table, their inputs in tests/cases/, planted faults in tests/faults/ |
| tools/ | netlist generator, capacitor design equations, tone plot, layout picture, weight limits and their spread |
| doc/ | datasheet, block notes, design review table, design failures |
