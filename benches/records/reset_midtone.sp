Cobwave generator: reset asserted in mid-tone
.include $ROOT/spice/biquad.sp
.include $ROOT/spice/cobwave.sp
* rshunt gives the capacitor-only nodes a DC path, without which the operating
* point failed at slow; 1e12 ohm leaks under 1 pA from any node.
.option num_threads=1 method=gear reltol=1e-3 rshunt=1e12

* RST_N low 20 clocks, high 100 clocks, then low again during a tone peak
.param nreset=20 nrun=100
.param fclock={fclk}
.csparam tclk={1/fclock}
.csparam tassert={(nreset + nrun + 0.25)/fclock}
.csparam tstop={(nreset + nrun + 6)/fclock}

vdd vdd 0 {vdd}
vrefp refp 0 {0.6 + vref/2}
rrefp refp vrefp 100
vrefn refn 0 {0.6 - vref/2}
rrefn refn vrefn 100
vclk clks 0 pulse(0 {vdd} {1/(2*fclock)} 200p 200p {1/(2*fclock) - 200p} {1/fclock})
rclk clks clk 50
vrst rsts 0 pwl(0 0 {(nreset + 0.25)/fclock} 0 {(nreset + 0.25)/fclock + 200p} {vdd}
+ {(nreset + nrun + 0.25)/fclock} {vdd} {(nreset + nrun + 0.25)/fclock + 200p} 0)
rrst rsts rst_n 50
vcancel cancels 0 {vdd}
rcancel cancels cancel 50
xdut vdd 0 clk rst_n cancel vrefp vrefn outp outn cobwave
cloadp outp 0 1p
cloadn outn 0 1p

.control
set xtrtol=7
* The operating point is taken from a transient of 1 us from rest at the starting
* inputs, with RST_N low, so the bias starts as it does on power-up. Newton, gmin and
* source stepping failed at slow once the drawn array stood in.
optran 0 0 0 2n 1u 0
save v(outp) v(outn)
let tmax = tclk/50
let tstart = tassert - 2*tclk
tran $&tclk $&tstop $&tstart $&tmax
let vdiff = abs(v(outp) - v(outn))

* largest output before the reset, and left two clocks after it
let before = vdiff[0]
let index = 0
let after = 0
while index < length(vdiff)
  if time[index] lt tassert
    if vdiff[index] gt before
      let before = vdiff[index]
    end
  end
  if time[index] gt tassert + 2*tclk
    if vdiff[index] gt after
      let after = vdiff[index]
    end
  end
  let index = index + 1
end
let before_mv = 1e3*before
let after_mv = 1e3*after
echo "before_reset_mv = $&before_mv"
echo "after_two_clocks_mv = $&after_mv"
.endc
.end
