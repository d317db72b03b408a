Cobwave generator: tone, THD and supply current
.include $ROOT/spice/biquad.sp
.include $ROOT/spice/cobwave.sp
* rshunt gives the capacitor-only nodes a DC path, without which the operating
* point failed at slow; 1e12 ohm leaks under 1 pA from any node.
.option num_threads=1 method=gear reltol=1e-3 rshunt=1e12
* Gear with a maximum step of a fiftieth of the clock (the datasheet, Simulation settings).
* With a tenth, gear put a false third harmonic near -70 dBc at slow. Damped trapezoidal
* steps read the same figures but collapsed on the edge that ends the non-overlap gap.

* Short start: both integrators are preset to the ideal steady state and the window
* starts 10 clocks after the first step. What is left of the preset in the window is
* the biquad's own decaying pole pair, which measure.generator fits out with the
* harmonics. With both capacitor leaves drawn, a second mode of about 0.9 a clock, not
* yet traced, followed the start at fast and brought the residual within 10 dB of THD
* after 5 clocks; after 10 it stands 12 dB under. The comparison with longer settles
* and with the start from reset is in the datasheet (Start).

* clock c has p1 while CLK is high and p2 while it is low; CLK rises at (c + 1/2) T.
* RST_N is low in the operating point, which gives the integrators a DC path, and
* rises at once. The sequencer in Icarus sees no reset level at time zero, only an
* edge, so a second low pulse of 0.4 ns follows. It then idles for two clocks and
* plays step 1 in clock 2.
.param nrun=10 nsample=36
.param fclock={fclk}
.csparam tclk={1/fclock}
.csparam tfirst={(nrun + 3.5)/fclock - 1n}
.csparam tlast={(nrun + 2.5 + nsample)/fclock - 1n}

* Preset from tools/biquad_design.py (preset): differential V1 = +0.7779 vref and
* Vo = -0.7554 vref, so that the two idle clocks end on the steady state before step 1.
.ic v(xdut.xfilter.v1p)={vdd/2 + 0.38895*vref} v(xdut.xfilter.v1n)={vdd/2 - 0.38895*vref}
.ic v(outp)={vdd/2 - 0.37770*vref} v(outn)={vdd/2 + 0.37770*vref}
.ic v(xdut.vgp)={vdd/4} v(xdut.vgn)={vdd/4}
.ic v(xdut.xfilter.vg2p)={vdd/4} v(xdut.xfilter.vg2n)={vdd/4}

.include $ROOT/benches/no_dc_path.inc

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vrefp refp 0 {0.6 + vref/2}
rrefp refp vrefp 100
vrefn refn 0 {0.6 - vref/2}
rrefn refn vrefn 100

* clock and controls with real edges
vclk clks 0 pulse(0 {vdd} {1/(2*fclock)} 200p 200p {1/(2*fclock) - 200p} {1/fclock})
rclk clks clk 50
vrst rsts 0 pwl(0 0 200p {vdd} 400p {vdd} 600p 0 800p 0 1n {vdd})
rrst rsts rst_n 50
vcancel cancels 0 {vdd}
rcancel cancels cancel 50

xdut vdd 0 clk rst_n cancel vrefp vrefn outp outn cobwave

* next stage, 1 pF a side
cloadp outp 0 1p
cloadn outn 0 1p

.control
* ngspice drops trtol to 1 when XSPICE devices are present, which tripled the
* timepoints; 7 is the standard value. At 20 a step crossed a whole phase edge and the
* next steps collapsed.
set xtrtol=7
* The operating point is taken from a transient of 1 us from rest at the starting
* inputs, with the preset nodes held. Newton, gmin and source stepping all failed at
* slow once the drawn array stood in, and the bias then starts as it does on power-up.
optran 0 0 0 2n 1u 0
save v(outp) v(outn) i(vdd)
let tmax = tclk/50
tran $&tclk $&tlast $&tfirst $&tmax
* cost of the run, for the CI budget
rusage time totiter traniter tranpoints

* mean supply current over the sample window
let charge = integ(i(vdd))
let span = time[length(time) - 1] - time[0]
let idd_ma = -1e3*(charge[length(charge) - 1] - charge[0])/span
echo "idd_ma = $&idd_ma"

* one sample a clock at the end of p2
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let count = length(vdiff)
echo "# OUTP-OUTN at the end of p2, one sample a clock" > samples.txt
let index = 0
while index < count
  let sample = vdiff[index]
  echo "$&sample" >> samples.txt
  let index = index + 1
end
.endc
.end
