* sequencer in Icarus through d_cosim
* The image is built from rtl/sequencer.sv with iverilog -g2012 into build/rtl/sequencer.vvp.

* input bridges
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
asequencer_in [p2 rst_n cancel] [sequencer_clk sequencer_rst_n sequencer_cancel] sequencer_in

* logic
* The 150 ps model delay, the 50 ps input bridge and half of the 200 ps output
* ramp put the outputs' mid-swing 300 ps after p2 crosses vdd/2, standing for clock-to-q.
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=150p
asequencer [sequencer_clk sequencer_rst_n sequencer_cancel]
+ [sequencer_d14 sequencer_d13 sequencer_d12 sequencer_d11 sequencer_d10
+  sequencer_d9 sequencer_d8 sequencer_d7 sequencer_d6 sequencer_d5
+  sequencer_d4 sequencer_d3 sequencer_d2 sequencer_d1 sequencer_d0] sequencer_logic

* output bridges
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
asequencer_out
+ [sequencer_d0 sequencer_d1 sequencer_d2 sequencer_d3 sequencer_d4
+  sequencer_d5 sequencer_d6 sequencer_d7 sequencer_d8 sequencer_d9
+  sequencer_d10 sequencer_d11 sequencer_d12 sequencer_d13 sequencer_d14]
+ [sel_c1 sel_c2 sel_c3 sel_c4 sign_c
+  sel_a1 sel_a2 sel_a3 sel_a4 sign_a
+  sel_b1 sel_b2 sel_b3 sel_b4 sign_b] sequencer_out
