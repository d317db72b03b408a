Cobwave generator: tone, THD and supply current
.include $ROOT/spice/biquad.sp
.include $ROOT/spice/wires.sp
.include $ROOT/spice/cobwave.sp
.option num_threads=1 method=gear reltol=1e-4

* clock n has p1 while CLK is high and p2 while it is low; CLK rises at (n + 1/2) T
.param tclk={1/fclk}
.param nreset=20 nrun=230 nsample=36
.csparam tclk={1/fclk}
.csparam tfirst={(0.5 + nreset + nrun + 1)/fclk - 1n}
.csparam tlast={(0.5 + nreset + nrun + nsample)/fclk - 1n}

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vrefp refp 0 {0.6 + vref/2}
rrefp refp vrefp 100
vrefn refn 0 {0.6 - vref/2}
rrefn refn vrefn 100

* clock and controls with real edges
vclk clks 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2 - 200p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 0 {(nreset + 0.25)*tclk} 0 {(nreset + 0.25)*tclk + 200p} {vdd})
rrst rsts rst_n 50
vcancel cancels 0 {vdd}
rcancel cancels cancel 50

xdut vdd 0 clk rst_n cancel vrefp vrefn outp outn cobwave

* next stage, 1 pF a side
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) i(vdd)
tran $&tclk $&tlast $&tfirst 1n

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
