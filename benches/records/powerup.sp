Cobwave generator: power-up from zero with no initial conditions
.include $ROOT/spice/biquad.sp
.include $ROOT/spice/cobwave.sp
.option num_threads=1 method=gear reltol=1e-3 rshunt=1e12

* Every node starts at 0 V (uic) and the supply ramps in 2 us, the clock starts at the
* end of the ramp, RST_N is released 20 clocks later and the window starts nrun clocks
* after that. No .ic and no operating point, so the bias start-up, both common-mode
* loops and the nodes with no DC path come up as they would on a chip.
.param tramp=2u nreset=20 nrun=100 nsample=36
.param fclock={fclk}
.csparam tclk={1/fclock}
.csparam tfirst={tramp + (0.5 + nreset + nrun + 1)/fclock - 1n}
.csparam tlast={tramp + (0.5 + nreset + nrun + nsample)/fclock - 1n}

* supply and references ramp together, references through their source impedance
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrefp refp 0 pwl(0 0 {tramp} {0.6 + vref/2})
rrefp refp vrefp 100
vrefn refn 0 pwl(0 0 {tramp} {0.6 - vref/2})
rrefn refn vrefn 100

* clock from the end of the ramp
vclk clks 0 pulse(0 {vdd} {tramp + 1/(2*fclock)} 200p 200p {1/(2*fclock) - 200p} {1/fclock})
rclk clks clk 50
vrst rsts 0 pwl(0 0 {tramp + (nreset + 0.25)/fclock} 0 {tramp + (nreset + 0.25)/fclock + 200p} {vdd})
rrst rsts rst_n 50
vcancel cancels 0 pwl(0 0 {tramp} {vdd})
rcancel cancels cancel 50

xdut vdd 0 clk rst_n cancel vrefp vrefn outp outn cobwave

cloadp outp 0 1p
cloadn outn 0 1p

.control
set xtrtol=7
save v(outp) v(outn) i(vdd)
let tmax = tclk/50
tran $&tclk $&tlast $&tfirst $&tmax uic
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
