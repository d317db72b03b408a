integrator1_settle: integrator 1's transfer on the drawn capacitor leaves
.include $ROOT/spice/biquad.sp
.include $ROOT/spice/ota.sp
.include $ROOT/spice/cmfb.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/clockgen.sp
.include $ROOT/spice/resetbuf.sp
.include $ROOT/spice/weight_driver.sp
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* The weight array, the biquad core and their switches are the extracted leaves; the OTA,
* CMFB, bias, clock generator and weight drivers are their schematics. Three clocks run
* with every pair unselected, then every pair of every set is selected straight for one
* sampling phase, and CLK stays low for four clocks after it, so integrator 1's transfer phase p2 never
* ends. The value at the time a p2 of the previous clock lasted is compared with the
* value at the end of the long phase.
.param fclock={fclk}
.csparam tclk={1/fclock}
.csparam tstep={3/fclock}
.csparam tstop={7/fclock}
.csparam supply={vdd}

* supplies and references through their source impedance
vdd vdd 0 {vdd}
vrefp refp 0 {0.6 + vref/2}
rrefp refp vrefp 100
vrefn refn 0 {0.6 - vref/2}
rrefn refn vrefn 100

* clock with real edges: high in the first half of clocks 0 to 2 as the generator bench
* has it, low from 3 T on
vclk clks 0 pwl(0 0 {0.5/fclock} 0 {0.5/fclock + 200p} {vdd} {1/fclock} {vdd} {1/fclock + 200p} 0
+ {1.5/fclock} 0 {1.5/fclock + 200p} {vdd} {2/fclock} {vdd} {2/fclock + 200p} 0
+ {2.5/fclock} 0 {2.5/fclock + 200p} {vdd} {3/fclock} {vdd} {3/fclock + 200p} 0)
rclk clks clk 50
vrst rsts 0 pwl(0 0 {0.2/fclock} 0 {0.2/fclock + 200p} {vdd})
rrst rsts rst_n 50

* Every select rises in the middle of the p2 before the step; p1d gates it, so nothing
* moves until the sampling phase. The signs stay low (straight).
vsel sels 0 pwl(0 0 {2.25/fclock} 0 {2.25/fclock + 200p} {vdd})
rsel sels sel 50
vsign sign 0 0

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
xreset rst_n rst rstb vdd 0 resetbuf
xbias vbp vbpc vbnc vbn vcm vcmi vdd 0 bias

xdrive_c1 sel sign p1 p1d p2 p2d bot_c1 botb_c1 ref_c1 refb_c1 cm_c1 cmb_c1 sht_c1 shtb_c1 str_c1 strb_c1 crs_c1 crsb_c1 vdd 0 weight_driver
xdrive_c2 sel sign p1 p1d p2 p2d bot_c2 botb_c2 ref_c2 refb_c2 cm_c2 cmb_c2 sht_c2 shtb_c2 str_c2 strb_c2 crs_c2 crsb_c2 vdd 0 weight_driver
xdrive_c3 sel sign p1 p1d p2 p2d bot_c3 botb_c3 ref_c3 refb_c3 cm_c3 cmb_c3 sht_c3 shtb_c3 str_c3 strb_c3 crs_c3 crsb_c3 vdd 0 weight_driver
xdrive_c4 sel sign p1 p1d p2 p2d bot_c4 botb_c4 ref_c4 refb_c4 cm_c4 cmb_c4 sht_c4 shtb_c4 str_c4 strb_c4 crs_c4 crsb_c4 vdd 0 weight_driver
xdrive_a1 sel sign p1 p1d p2 p2d bot_a1 botb_a1 ref_a1 refb_a1 cm_a1 cmb_a1 sht_a1 shtb_a1 str_a1 strb_a1 crs_a1 crsb_a1 vdd 0 weight_driver
xdrive_a2 sel sign p1 p1d p2 p2d bot_a2 botb_a2 ref_a2 refb_a2 cm_a2 cmb_a2 sht_a2 shtb_a2 str_a2 strb_a2 crs_a2 crsb_a2 vdd 0 weight_driver
xdrive_a3 sel sign p1 p1d p2 p2d bot_a3 botb_a3 ref_a3 refb_a3 cm_a3 cmb_a3 sht_a3 shtb_a3 str_a3 strb_a3 crs_a3 crsb_a3 vdd 0 weight_driver
xdrive_a4 sel sign p1 p1d p2 p2d bot_a4 botb_a4 ref_a4 refb_a4 cm_a4 cmb_a4 sht_a4 shtb_a4 str_a4 strb_a4 crs_a4 crsb_a4 vdd 0 weight_driver
xdrive_b1 sel sign p1 p1d p2 p2d bot_b1 botb_b1 ref_b1 refb_b1 cm_b1 cmb_b1 sht_b1 shtb_b1 str_b1 strb_b1 crs_b1 crsb_b1 vdd 0 weight_driver
xdrive_b2 sel sign p1 p1d p2 p2d bot_b2 botb_b2 ref_b2 refb_b2 cm_b2 cmb_b2 sht_b2 shtb_b2 str_b2 strb_b2 crs_b2 crsb_b2 vdd 0 weight_driver
xdrive_b3 sel sign p1 p1d p2 p2d bot_b3 botb_b3 ref_b3 refb_b3 cm_b3 cmb_b3 sht_b3 shtb_b3 str_b3 strb_b3 crs_b3 crsb_b3 vdd 0 weight_driver
xdrive_b4 sel sign p1 p1d p2 p2d bot_b4 botb_b4 ref_b4 refb_b4 cm_b4 cmb_b4 sht_b4 shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4 vdd 0 weight_driver

xarray vrefp vrefn vcm vcmi vgp vgn bot_c1 botb_c1 ref_c1 refb_c1 cm_c1 cmb_c1 sht_c1 shtb_c1 str_c1
+ strb_c1 crs_c1 crsb_c1 bot_c2 botb_c2 ref_c2 refb_c2 cm_c2 cmb_c2 sht_c2 shtb_c2 str_c2 strb_c2
+ crs_c2 crsb_c2 bot_c3 botb_c3 ref_c3 refb_c3 cm_c3 cmb_c3 sht_c3 shtb_c3 str_c3 strb_c3 crs_c3
+ crsb_c3 bot_c4 botb_c4 ref_c4 refb_c4 cm_c4 cmb_c4 sht_c4 shtb_c4 str_c4 strb_c4 crs_c4 crsb_c4
+ bot_a1 botb_a1 ref_a1 refb_a1 cm_a1 cmb_a1 sht_a1 shtb_a1 str_a1 strb_a1 crs_a1 crsb_a1 bot_a2
+ botb_a2 ref_a2 refb_a2 cm_a2 cmb_a2 sht_a2 shtb_a2 str_a2 strb_a2 crs_a2 crsb_a2 bot_a3 botb_a3
+ ref_a3 refb_a3 cm_a3 cmb_a3 sht_a3 shtb_a3 str_a3 strb_a3 crs_a3 crsb_a3 bot_a4 botb_a4 ref_a4
+ refb_a4 cm_a4 cmb_a4 sht_a4 shtb_a4 str_a4 strb_a4 crs_a4 crsb_a4 bot_b1 botb_b1 ref_b1 refb_b1
+ cm_b1 cmb_b1 sht_b1 shtb_b1 str_b1 strb_b1 crs_b1 crsb_b1 bot_b2 botb_b2 ref_b2 refb_b2 cm_b2
+ cmb_b2 sht_b2 shtb_b2 str_b2 strb_b2 crs_b2 crsb_b2 bot_b3 botb_b3 ref_b3 refb_b3 cm_b3 cmb_b3
+ sht_b3 shtb_b3 str_b3 strb_b3 crs_b3 crsb_b3 bot_b4 botb_b4 ref_b4 refb_b4 cm_b4 cmb_b4 sht_b4
+ shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4 vdd 0 weight_array
xfilter vgp vgn outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+ vbp vbpc vbnc vbn vcm vcmi vdd 0 biquad

* next stage, 1 pF a side
cloadp outp 0 1p
cloadn outn 0 1p

* integrator 1's differential output, for the measurement only
bv1 v1d 0 v = v(xfilter.v1p) - v(xfilter.v1n)

* nodes with no DC path in the operating point, as in the generator bench
.ic v(xfilter.cmc1)=0.32 v(xfilter.cmc2)=0.32

.control
* Operating point from a transient of 1 us from rest, as in the generator bench.
optran 0 0 0 2n 1u 0
save v(v1d) v(p2)
let tmax = tclk/200
tran 10p $&tstop 0 $&tmax
rusage time totiter traniter tranpoints

* p2 of the clock before the step, and the start of the long one
meas tran p2_rise when v(p2)=$&supply/2 rise=2
meas tran p2_fall when v(p2)=$&supply/2 fall=3
meas tran step_rise when v(p2)=$&supply/2 rise=3
if p2_fall <= p2_rise | step_rise <= tstep
  echo "integrator1_settle: phase edges not found"
  quit 1
end
let width = p2_fall - p2_rise
let t_end = step_rise + width
let t_before = step_rise - 0.5e-9
let t_final = tstop - 1e-9
meas tran before find v(v1d) at=$&t_before
meas tran at_end find v(v1d) at=$&t_end
meas tran final find v(v1d) at=$&t_final
if abs(final - before) < 20e-3
  echo "integrator1_settle: step too small"
  quit 1
end

* error left at the end of a transfer phase, in percent of the step
let end_error = 100*(at_end - final)/(final - before)
let width_ns = width*1e9
let step_mv = (final - before)*1e3
echo "p2_width_ns = $&width_ns"
echo "step_mv = $&step_mv"
echo "end_error_pct = $&end_error"
.endc
.end
