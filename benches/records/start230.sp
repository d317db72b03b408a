Cobwave generator from reset: tone, THD and supply current
.include $ROOT/spice/biquad.sp
.include $ROOT/spice/cobwave.sp
* rshunt gives the capacitor-only nodes a DC path, without which the operating
* point failed at slow; 1e12 ohm leaks under 1 pA from any node.
.option num_threads=1 method=gear reltol=1e-3 rshunt=1e12

* clock n has p1 while CLK is high and p2 while it is low; CLK rises at (n + 1/2) T
.param nreset=20 nrun=230 nsample=36
.param fclock={fclk}
.csparam tclk={1/fclock}
.csparam tfirst={(0.5 + nreset + nrun + 1)/fclock - 1n}
.csparam tlast={(0.5 + nreset + nrun + nsample)/fclock - 1n}

* The integrators are not preset: RST_N holds them reset for the first nreset clocks.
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
vrst rsts 0 pwl(0 0 {(nreset + 0.25)/fclock} 0 {(nreset + 0.25)/fclock + 200p} {vdd})
rrst rsts rst_n 50
vcancel cancels 0 {vdd}
rcancel cancels cancel 50

xdut vdd 0 clk rst_n cancel vrefp vrefn outp outn cobwave

* next stage, 1 pF a side
cloadp outp 0 1p
cloadn outn 0 1p

.control
* the generator bench's setting
set xtrtol=7
* The operating point is taken from a transient of 1 us from rest at the starting
* inputs, with RST_N low, so the bias starts as it does on power-up. Newton, gmin and
* source stepping failed at slow once the drawn array stood in.
optran 0 0 0 2n 1u 0
save v(outp) v(outn) i(vdd)
let tmax = tclk/50
tran $&tclk $&tlast $&tfirst $&tmax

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
