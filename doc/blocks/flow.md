# Digital flow of the sequencer

`bash flow/run.sh` takes rtl/sequencer.sv through OpenROAD-flow-scripts (ORFS, platform ihp-sg13g2) at a 20 MHz clock, up to detailed routing and the final report, and then times the routed design at the slow and at the fast corner. It prints three figures, which the rows flow_setup, flow_hold and flow_route judge:

| Figure | Meaning |
| --- | --- |
| setup_slack_ns | worst setup slack of the routed design over both corners, ns, signed |
| hold_slack_ns | worst hold slack of the routed design over both corners, ns, signed |
| route_violations | violations left after detailed routing, from the router's own metrics |

Everything goes into one run folder: $SIGNOFF_DIR when signoff runs the script, build/flow otherwise. ORFS' results, logs, reports and objects are under orfs/, its make output in flow.log, and each corner's timing session leaves a log, its check_setup output, the path reports and its SPEF under timing/. The script calls ORFS' own Makefile from the run folder and writes nothing into ORFS' or the kit's folders. It needs FLOW_HOME (ORFS' flow folder, which finds its own openroad and yosys), openroad on the path for the timing sessions, and the kit under $PDK_ROOT (default /opt/pdk). It stops with a non-zero status when a step fails, a report is missing, check_setup is not clean or a slack is not a finite number within a clock period, and then prints no figure.

## Flow settings (flow/config.mk)

| Setting | Value | Why |
| --- | --- | --- |
| SYNTH_HDL_FRONTEND | slang | the source is SystemVerilog; Yosys has read_slang built in. Synthesis maps with the kit's typical Liberty, ORFS' default |
| CORNERS | slow fast | the flow repairs timing at both corners, not at one |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the kit's slow and fast standard-cell Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims past zero |
| CORE_UTILIZATION, PLACE_DENSITY | 30 percent, 0.35 | at a density of 0.6 the detailed router needed six iterations and 90 s, at 0.35 four and 30 s |
| PLACE_PINS_ARGS | pins on the top and bottom edges | a Metal3 pin on the left edge landed beside the power ring's via stacks at a row's end, and the router took 30 iterations and 5 minutes to clear the one spacing violation there |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks on the cells' grid, 0.48 µm across and 0.42 µm up on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES, OR_SEED | 1, 1 | every openroad step and both timing sessions on one thread; the detailed router's seed. No other step of this ORFS has a seed (place_pins' -random_seed is obsolete) |

The script asks ORFS for its final report log, so the steps are synthesis, floorplan, placement, clock tree, global and detailed routing, fillers and the final report (OpenRCX extraction, IR drop, metrics). GDS merging, KLayout DRC and LVS are not run: none of the three figures needs them, and `make lvs` fails as ORFS is installed here. Metal density fill is off (ORFS' default). The port budgets of the outputs count from the edge at the clk pin, as the architecture's rule does (below), so the SDC is not sourced again after the clock tree is built.

## Constraints (flow/sequencer.sdc)

| Item | Constraint | Why |
| --- | --- | --- |
| clock | 50 ns on clk, uncertainty 0.2 ns setup and 0.05 ns hold | clk is p2; every flip-flop takes its falling edge |
| derate | set_timing_derate 0.95 early and 1.05 late | 5 percent on every cell and net delay; ORFS carries it into each step's SDC (seen in 1_synth.sdc and 5_route.sdc of the run) |
| outputs, setup | set_output_delay -max 47 ns, -clock_fall | an output launches on the falling edge of p2 and must settle before p1d rises, because the weight drivers gate p1d with it (Clocking and switches). At fast p1d rises 3.52 ns after p2 falls, and the driver's decode takes up to 0.2 ns, so an output must be valid 3.0 ns after its edge. The drivers' sampling alone would allow 15 ns (settled 10 ns before p1 ends) |
| outputs, hold | set_output_delay -min 0, -clock_fall | an output may change from its launching edge on, when the weight drivers' p2-gated paths close |
| rst_n, cancel | set_max_delay 25 ns -ignore_clock_latency, set_false_path -hold | both are asynchronous and pass two flip-flops (run_sync, cancel_sync), and the other registers that rst_n clears hold their value until run_sync[1] is set. The bound of half a period stays well inside the two edges that run_sync takes; an input delay of 0 on the falling edge only gives the pins a clock |
| drive | clk: 0.23 ns edges; rst_n, cancel: sg13g2_buf_1 | the slowest edge of the clock generator's outputs (Clocking and switches, Clock generator); ordinary logic for the two inputs |
| load | selects 9 fF, signs 21 fF | one weight driver's sel inverter (about 4 fF) for a select and four drivers' sign inverters for a sign, with 5 fF of wiring each |

## Timing after routing (flow/timing.tcl)

One openroad session for each corner reads 6_final.odb, the corner's Liberty and flow/sequencer.sdc, propagates the clock and extracts the parasitics with OpenRCX and the kit's rules from its LibreLane folder: ihp-sg13g2.max.magic.rules at slow, ihp-sg13g2.min.magic.rules at fast. check_setup must print nothing. The kit's Liberty corners, 1.08 V and 125 °C and 1.32 V and −40 °C, lie outside the specification's slow (1.14 V, 0 °C) and fast (1.26 V, 85 °C) corners; no standard-cell Liberty at those points is on this machine.

## Figures

Run of `bash flow/run.sh` on 2026-12-24 with the files of the commit that holds this note:

| Corner | Setup slack (ns) | Hold slack (ns) |
| --- | --- | --- |
| slow, maximum RC | 1.6427 | 0.3744 |
| fast, minimum RC | 2.3237 | 0.1247 |
| printed | setup_slack_ns = 1.6427 | hold_slack_ns = 0.1247 |

route_violations = 0. The worst setup path ends at an output at slow, so the latest select or sign is valid about 1.16 ns after the falling edge of p2, derate included, against the 3.0 ns that the output delay allows less the 0.2 ns clock uncertainty. An earlier run with the 15 ns rule alone gave 13.63 ns of setup slack, the same latest output. The run took 101 s of CPU (82 s user, 19 s system) and 100 s of wall time on an idle core.

Synthesis gave 192 standard cells (24 of them flip-flops, sg13g2_dfrbpq_1 clocked through an inverter, since the kit has no falling-edge flip-flop). The routed design holds about 245 cells besides the fillers, 3,168 µm² in a core of 9,299 µm² and a die of 134 × 134 µm, whose 17.5 µm margin holds the kit's power rings.

The flow's own power report (report_power in 6_finish.rpt, ORFS' default switching activity, 20 MHz) gives 71 µW at slow (1.08 V) and 109 µW at fast (1.32 V). This is an estimate, because the default activity is not the sequencer's own.
