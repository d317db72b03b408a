# Logic benches

The sequencer is checked in Icarus Verilog inside the real-number model of the generator (module cobwave in model/cobwave.sv), which instantiates rtl/sequencer.sv on the inverted clock, so the sequencer advances when CLK rises. Two testbenches in tb/ drive the model's pins. logic_tb compares the sequencer's outputs and the model's output with a reference of its own, clock by clock, and reset_tb starts every input unknown and looks for unknown outputs after reset. Both run without a parameter file, so the model is the ideal charge equations with the design's capacitors. tb/run.sh runs both for signoff's bench logic.

## Self-checking testbench

logic_tb clocks CLK at 10 MHz, low (p2) for the first half clock, with VREFP−VREFN = 0.25 V about 0.6 V. RST_N goes from unknown to low at 1 ns and rises at 120 ns. CANCEL stays high for about the first 400 clocks, which gives the tone time to settle. Then CANCEL falls and rises twice, and RST_N is pulsed low twice in mid-tone. The run is 665 clocks (66.5 µs).

The reference is built in the testbench and not taken from the RTL. Each step q takes the weight whose units (3, 6, 8 or 9) come nearest to 9·|sin(q·20°)|, none below 1.5 units, and the sign of the sine. This reproduces the step table of the Sequencer block note. Set A plays q+2 and set B plays q−2, and an unselected set has sign 0. Two counters stand for the synchronizers: a step is played from the third CLK rise after RST_N rises, and sets A and B follow CANCEL as it was two CLK rises earlier. The output reference runs the charge equations of the datasheet (Biquad design equations) in units, with x[n] taken from the reference's selects rather than the model's.

| Check | When | Passes when |
| --- | --- | --- |
| step table | 5 ns after every CLK rise | all 15 drive bits equal the reference's |
| sign rule | 5 ns after every CLK rise | no set changes its sign while it has a select high both before and after the edge |
| glitches | every change of drive | the change falls in the time step of a CLK rise, or is the clear when RST_N falls |
| input charge | 1 ns after every CLK fall | dut.vin equals x·13.98 fF·Vref within 1e-9 |
| output | 1 ns before every CLK rise | OUTP−OUTN is within 1 nV of the reference, and has its sign wherever the reference is over 1 mV |
| amplitude | clocks 301 to 391 after the first release | the peak of OUTP−OUTN is 0.2509 V (0.5018 Vpp) within 1 percent |
| CANCEL latency | each CANCEL change | sets A and B show the new state on the third CLK rise after the change and not before |
| reset | each RST_N pulse | drive, V1, Vo and OUTP−OUTN are zero 1 ns after RST_N falls, and set C plays step 1 on the third CLK rise after release |

The CANCEL changes are placed so that, in the cancelling state, set A or set B has a select high on each of the three edges that follow. A wrong latency then always shows as a wrong select.

| Change | Time | Steps on the next three edges | Sets A and B on the third edge |
| --- | --- | --- | --- |
| fall | 20 ns after the edge of step 11 (p1) | 12, 13, 14 | −w2 and −w3 drop to none |
| rise | 70 ns after the edge of step 5 (p2) | 6, 7, 8 | −w1 and +w3 come up |
| fall | 80 ns after the edge of step 16 (p2) | 17, 0, 1 | +w3 and −w1 drop to none |
| rise | 30 ns after the edge of step 10 (p1) | 11, 12, 13 | −w3 and −w2 come up |

The first reset pulse starts 20 ns after the edge of step 7 and lasts 40 ns, across the CLK fall that ends p1. The second starts 80 ns after the edge of step 13 and lasts 40 ns, across a CLK rise, so the sequencer sees an edge while it is held in reset.

Every mismatch prints a line starting with FAIL, with the time and the found and expected values, and adds one to the count. The last line is `failures = N`. If the stimulus has not finished after 3000 clocks, a watchdog counts one more failure and prints the line.

Note that the sign hold in the sequencer cannot be seen from its pins. In every sequence that the pins can produce, a set's sign only needs to change next to a step with nothing selected, so a sequencer that always loads the decoded sign passes this testbench too. The sign-rule check catches a decode that changes a sign between two selected steps instead.

## Reset test

reset_tb starts CLK, RST_N and CANCEL unknown. CLK starts at 250 ns, RST_N falls at 320 ns, CANCEL goes high at 470 ns while RST_N is still low, and RST_N rises at 620 ns. From the fall of RST_N to 60 clocks after its release, 5 ns after every CLK rise and 1 ns before every CLK rise, the testbench checks each of the 15 drive bits for x or z, and OUTP and OUTN for NaN or infinity. It prints `unknown_outputs = N`, with N the number of these 17 outputs that were unknown at least once (126 checks in all).

The model takes an unknown select as unselected, so OUTP and OUTN stay ordinary numbers even while the drive is unknown. We therefore check the drive bits directly instead of relying on the output.

## Running

From the project root:

    bash tb/run.sh

The script compiles both testbenches with `iverilog -g2012 -Wall` together with model/cobwave.sv and rtl/sequencer.sv into $SIGNOFF_DIR, or build/logic when that is not set, and runs them with `vvp -n`. The folder receives the images, the compile logs, logic_tb.log, reset_tb.log and summary.log, which collects the script's errors and the first 20 FAIL or UNKNOWN lines of each bench. Standard output carries exactly two lines, `failures = N` and `unknown_outputs = N`. The script exits with status 1 when a compile or a run fails or a bench's log does not hold its figure line exactly once, and in that case it does not print that figure. A failure count above zero is printed and the exit status stays 0, because the count is the figure that the logic_bench row judges.

signoff runs the script as the command bench logic at typ alone, for the rows logic_bench (logic.failures at most 0) and logic_reset (logic.unknown_outputs at most 0).

## Planted fault

tests/faults/cancel_sync_short.patch makes sets A and B take CANCEL from the first stage of its synchronizer instead of the second, so a CANCEL change shows on the second CLK rise instead of the third. On a copy of the tree with the patch applied, logic_tb counted 130 failures: four wrong CANCEL latencies, four wrong drive states and three wrong input charges on the second edge after a change, and 119 output samples off the reference in the clocks that followed. reset_tb still read 0, as it should, since the fault only moves the CANCEL timing.

Other alterations of copies of the RTL and the model were run once to make sure that each check can fail, and were not kept. Set B playing q−3 in place of q−2 gave 1717 failures, the step taken one synchronizer stage early gave 1961, a sign decoded from step 9 gave 103, a sign decoded from step 11 with no sign hold gave 940 (among them sign-rule failures on all three sets), set C gated by the clock gave glitch failures at every CLK fall, A of 118 units in place of 117 gave 648 output failures, and w3 of 8.001 units gave 1064. A sequencer with set B left out of the reset gave unknown_outputs = 5 in reset_tb. The sequencer that always loads the decoded sign gave 0, as explained above.

## Results

The runs below were made on the tree of the commit that adds these testbenches, before it was committed, and the figures come from the model with no parameter file. CI runs the same bench (README).

| Run | failures | unknown_outputs | CPU time |
| --- | --- | --- | --- |
| `bash tb/run.sh` | 0 | 0 | 0.28 s |
| `signoff sim` of bench logic at typ, scratch configuration | 0 | 0 | 1.7 s with signoff |
| `bash tb/run.sh` on a copy with the planted fault | 130 | 0 | 0.28 s |

In the clean run the settled peak of OUTP−OUTN was 0.250901 V (0.501802 Vpp) over 91 clocks, and the largest difference between OUTP−OUTN and the reference over all 663 samples was 5.0e-16 V. Every CANCEL change showed on the third CLK rise, and both reset pulses restarted the tone with step 1 on the third CLK rise after release.
