model phases: transfer windows of the two integrators from the clock generator
.option num_threads=1
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 5n 200p 200p {0.5/fclk - 200p} {1/fclk})
xrs src clk 0 rppd w=4u l=0.5u
xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen

* switch gates and wiring as in the clockgen bench, about 1 mm of gates and 0.8 pF a pin
vchan chan 0 0.45
xg1 chan chan p1 p1b vdd 0 tgate wn=1000u wp=1000u
xg1d chan chan p1d p1db vdd 0 tgate wn=1000u wp=1000u
xg2 chan chan p2 p2b vdd 0 tgate wn=1000u wp=1000u
xg2d chan chan p2d p2db vdd 0 tgate wn=1000u wp=1000u
xw1 p1 0 cap_cmim w=23u l=23u
xw2 p1b 0 cap_cmim w=23u l=23u
xw3 p1d 0 cap_cmim w=23u l=23u
xw4 p1db 0 cap_cmim w=23u l=23u
xw5 p2 0 cap_cmim w=23u l=23u
xw6 p2b 0 cap_cmim w=23u l=23u
xw7 p2d 0 cap_cmim w=23u l=23u
xw8 p2db 0 cap_cmim w=23u l=23u

* Integrator 1 takes charge from p2d rising, when the weights' top plates are shorted,
* to p2 falling. Integrator 2 takes it from p1d rising, when C leaves the first output,
* to p1 falling. Both are measured in the first clock, which starts with CLK rising at 5 ns.
.csparam period = {1/fclk}
.csparam tstop = {5n + 0.5/fclk + 15n}
.csparam half = {vdd/2}
.control
set noaskquit
save p1 p1d p2 p2d
tran 20p $&tstop 0 20p
let t0 = 4n
meas tran p1_fall when v(p1)=$&half fall=1 td=$&t0
meas tran p1d_rise when v(p1d)=$&half rise=1 td=$&t0
meas tran p2_fall when v(p2)=$&half fall=1 td=$&t0
meas tran p2d_rise when v(p2d)=$&half rise=1 td=$&t0
let loss1 = (p2d_rise - p2_fall - period/2)*1e9
let loss2 = (period/2 - (p1_fall - p1d_rise))*1e9
echo "loss1_ns $&loss1" > phases.txt
echo "loss2_ns $&loss2" >> phases.txt
.endc
.end
