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

RESULTS_TABLE

## Using it

The circuit is hand-written SPICE under spice/, one block a file, and the sequencer is rtl/sequencer.sv. doc/datasheet.md describes the design, its ports and its capacitor table, and doc/blocks/ holds each block's sizing notes.

| Command | What it does |
|---|---|
| `make run` | builds the sequencer, runs the generator at the typical corner, prints THD and amplitude and writes doc/tone_typ.png |
| `make test` | what CI runs: builds everything from source, runs the unit tests and `signoff run` whole on each configuration in signoff/ |

Both commands install the Python packages they use (numpy, pytest, matplotlib) with pip. They need these tools on the path: ngspice 45 with the XSPICE d_cosim code model and Icarus Verilog (ivlng), iverilog, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`.

`signoff` is a required tool. It is the project's sign-off command and judges every figure against the specification's limits, which are copied unchanged into signoff/cobwave.limits.toml. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the design is not signed off.

CI runs .ci/run, which installs what it uses and calls `make test`. CI_WALL_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | block netlists; weight_array.sp is written by tools/weight_array.py |
| rtl/ | the step sequencer |
| benches/ | ngspice decks, one a bench |
| measure/ | THD measurement used by the generator bench |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | unit tests of the measurement and of the capacitor table, and their inputs in tests/cases/ |
| tools/ | netlist generator, capacitor design equations, tone plot |
| doc/ | datasheet, block notes, design review table, design failures |
