# Sequencer

The sequencer tells the weight drivers which capacitor pair of each set plays at every clock and whether it goes in straight or crossed. It is a mod-18 step counter q that advances on the falling edge of p2, followed by a decoder for each of the three sets. Step q plays sin(q·20°). The magnitude picks one of the four weights and the sign picks the crossed connection for q = 10 to 17. Set C plays q, set A plays q+2 and set B plays q−2, all modulo 18, so the three sets add up to 1+2cos40° = 2.532 times the step's sine. With CANCEL low, sets A and B stay unselected.

The source is rtl/sequencer.sv (module sequencer). It runs inside ngspice through XSPICE d_cosim with Icarus Verilog, and goes through the kit's digital flow as an ordinary synthesisable block.

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| clk | input | p2 of the biquad, through the input bridge; every flip-flop is clocked on its falling edge |
| rst_n | input | asynchronous active-low reset from RST_N |
| cancel | input | high: sets C, A and B; low: set C alone |
| drive[14:0] | output | selects and signs of the three sets, one flip-flop each |

| Bit | Name | Bit | Name | Bit | Name |
| --- | --- | --- | --- | --- | --- |
| 0 | sel_c1 | 5 | sel_a1 | 10 | sel_b1 |
| 1 | sel_c2 | 6 | sel_a2 | 11 | sel_b2 |
| 2 | sel_c3 | 7 | sel_a3 | 12 | sel_b3 |
| 3 | sel_c4 | 8 | sel_a4 | 13 | sel_b4 |
| 4 | sign_c | 9 | sign_a | 14 | sign_b |

sel_x1 to sel_x4 pick the weights of 3, 6, 8 and 9 units (w1 to w4). A sign of 1 means the pair goes crossed. At most one select of a set is high.

## Step table

With CANCEL high the sets play the following. A leading minus means the sign is 1, and "none" means no select of that set is high and its sign is 0.

| q | Angle (°) | Set C | Set A | Set B |
| --- | --- | --- | --- | --- |
| 0 | 0 | none | +w2 | −w2 |
| 1 | 20 | +w1 | +w3 | −w1 |
| 2 | 40 | +w2 | +w4 | none |
| 3 | 60 | +w3 | +w4 | +w1 |
| 4 | 80 | +w4 | +w3 | +w2 |
| 5 | 100 | +w4 | +w2 | +w3 |
| 6 | 120 | +w3 | +w1 | +w4 |
| 7 | 140 | +w2 | none | +w4 |
| 8 | 160 | +w1 | −w1 | +w3 |
| 9 | 180 | none | −w2 | +w2 |
| 10 | 200 | −w1 | −w3 | +w1 |
| 11 | 220 | −w2 | −w4 | none |
| 12 | 240 | −w3 | −w4 | −w1 |
| 13 | 260 | −w4 | −w3 | −w2 |
| 14 | 280 | −w4 | −w2 | −w3 |
| 15 | 300 | −w3 | −w1 | −w4 |
| 16 | 320 | −w2 | none | −w4 |
| 17 | 340 | −w1 | +w1 | −w3 |

## Timing

Every output is a flip-flop clocked by the falling edge of p2, so the selects and signs change while the gated phases are open and are settled long before p1 ends. The hook models clock-to-q as 300 ps from p2 crossing vdd/2 to mid-swing, with 200 ps output edges.

RST_N clears every flip-flop at once, and the sequencer then sits at step 0 with nothing selected. RST_N and CANCEL are asynchronous to p2, so each passes a two-stage synchronizer. After RST_N rises, the first two falling edges of p2 fill the synchronizer and the third one starts step 1, so step 0 is not played after a reset. A change of CANCEL shows at the outputs on the third falling edge after it.

A sign is only reloaded on an edge where its set has nothing selected before or after the edge, so a sign never changes while its pair stays selected. In the normal sequence this is the edge into step 0 and the edge out of step 9 for set C (and the corresponding steps of A and B). When CANCEL falls, a disabled set drops its select and its sign goes to 0 on the same edge. When CANCEL rises, the select and sign come up together from the unselected state.

## Co-simulation hook

spice/sequencer_cosim.inc holds the bridges and the d_cosim instance. It reads the analog nodes p2, rst_n and cancel with thresholds at vdd/2 and drives sel_c1 to sel_c4, sign_c, sel_a1 to sel_a4, sign_a, sel_b1 to sel_b4 and sign_b between 0 and {vdd}. It needs the parameter vdd and the compiled image build/rtl/sequencer.vvp, which the .model line reaches through $ROOT. signoff replaces $ROOT and copies the image into the run folder, and a run stops with an error when the image is missing. The image is built with:

    iverilog -g2012 -o build/rtl/sequencer.vvp rtl/sequencer.sv

No VPI module is named at compile time, because ivlng loads its own when ngspice starts the image.

## Verification

benches/sequencer_cosim.sp drives p2 from a pulse source through an rppd resistor of about 50 Ω, holds RST_N low for 4 clocks, drops CANCEL at clock 20 and raises it at clock 33, and pulses RST_N low again from clock 40 to 43. Each output drives an sg13_lv inverter (0.5/0.13 µm NMOS, 1/0.13 µm PMOS, about 3 fF of gate). The deck samples the 15 outputs at every clock, compares them with a reference built from the step table and the synchronizer latencies above, and counts two figures. sequence_errors counts wrong selects, wrong signs, more than one select in a set and levels between 10 and 90 percent of vdd. sign_errors counts sign changes between two selected steps of a set.

| Run (bench sequencer_cosim, RTL in Icarus through d_cosim) | sequence_errors | sign_errors |
| --- | --- | --- |
| typ, slow, fast, hot_low at 10 MHz | 0 | 0 |
| slow at 20 MHz | 0 | 0 |
| fast at 5 MHz | 0 | 0 |

The same deck was run against altered images and outputs to make sure it can fail: two swapped outputs gave 16 sequence errors, a sign decoded one step late gave 5 sign errors, CANCEL taken one stage early gave 4 sequence errors and set B offset by −3 gave 26.

The 50 clocks take 2.9 s of transient analysis at typ (3.3 s for the whole ngspice run with the checks).

Yosys (`read_slang`, `synth -top sequencer`, `check -assert`) maps the module to 24 flip-flops with asynchronous reset and 126 generic gates, with no warning. Icarus compiles it with `-Wall` and no warning. flow/run.sh takes it through the kit's OpenROAD flow at 20 MHz (doc/blocks/flow.md): 192 cells after synthesis, no routing violation, and 1.64 ns of setup and 0.12 ns of hold slack over the slow and fast corners with a 5 percent derate.
