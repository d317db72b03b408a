# Constraints of the sequencer (rtl/sequencer.sv) for the kit's OpenROAD flow at 20 MHz.
# Units are those of the kit's Liberty: ns and pF.
current_design sequencer

# clk is p2 of the clock generator, and every flip-flop takes its falling edge.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
# Margin for noise on p2 that the timing model does not see
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 percent on-chip variation on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# p2 comes from the clock generator's output stage, whose edges take 114 to 229 ps into its
# 2 pF at the four corners (Clocking and switches, Clock generator); the slowest is taken.
set_input_transition 0.23 [get_ports clk]

# rst_n and cancel come from ordinary logic, taken as the kit's smallest buffer.
set async_inputs [get_ports {rst_n cancel}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs

# rst_n and cancel are asynchronous and pass two flip-flops (run_sync, cancel_sync) before use, and the other registers that rst_n clears hold their value until run_sync[1] is set, so no clock edge binds them.
# In place of the clock's checks they keep a bound of half a period, well inside the two edges
# that run_sync takes; the input delay only gives the pins a clock, whose checks the bound replaces.
set_input_delay 0.0 -clock clk -clock_fall $async_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from $async_inputs
# Reset assertion and a change of cancel have no hold edge.
set_false_path -hold -from $async_inputs

# Each select drives the sel pin of one weight driver, an inverter of about 4 fF, and each sign
# the sign pins of its set's four drivers, about 16 fF; 5 fF of wiring is added to each.
set selects [get_ports {drive[0] drive[1] drive[2] drive[3] drive[5] drive[6] drive[7] drive[8] drive[10] drive[11] drive[12] drive[13]}]
set signs [get_ports {drive[4] drive[9] drive[14]}]
set_load 0.009 $selects
set_load 0.021 $signs

# Outputs launch on the falling edge of clk. A select or sign must settle before p1d rises, which
# the weight drivers gate with it: 3.52 ns after p2 falls at fast (clockgen bench), less up to
# 0.2 ns of driver decode and some margin, so an output must be valid 3.0 ns after its edge. The
# drivers' sampling alone would allow 15 ns (settled 10 ns before p1 ends).
set_output_delay -max [expr {$clk_period - 3.0}] -clock clk -clock_fall [all_outputs]
# An output may change from its launching edge on: the weight drivers' p2-gated paths close with that edge.
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]
