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

@@TABLE@@

The weight array, the biquad core and their planted faults pass DRC and LVS in their own configurations. All five planted faults are caught: the NMOS cascode gates on vbpc (ota_gain), the boosters' loads wired as diodes (model_fundamental), CANCEL taken from the first synchronizer stage (logic_bench), the dummy ring's top-plate tie left out of the weight array (LVS) and one unit taken out of F in the unit table (the biquad core's q_error, which LVS cannot see).

@@SUMMARY@@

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

@@CI@@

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
