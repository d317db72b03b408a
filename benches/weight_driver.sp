* weight_driver logic and delays under one pair's switches
.option num_threads=1
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vss vss 0 0
vfclk fclk 0 {fclk}

* phases shaped like clockgen's, p1d 0.8 ns late, 2.5 ns gaps, 200 ps edges through 50 ohm
.param delay = 0.8n
.param gap = 2.5n
.param width = {0.5 / fclk - delay - gap - 200p}
vp1 sp1 0 pulse(0 {vdd} {gap} 200p 200p {width} {1 / fclk})
vp1d sp1d 0 pulse(0 {vdd} {gap + delay} 200p 200p {width} {1 / fclk})
vp2 sp2 0 pulse(0 {vdd} {0.5 / fclk + gap} 200p 200p {width} {1 / fclk})
vp2d sp2d 0 pulse(0 {vdd} {0.5 / fclk + gap + delay} 200p 200p {width} {1 / fclk})
xr1 sp1 p1 vss rppd w=4u l=0.5u
xr1d sp1d p1d vss rppd w=4u l=0.5u
xr2 sp2 p2 vss rppd w=4u l=0.5u
xr2d sp2d p2d vss rppd w=4u l=0.5u

* select and sign step through (0,0) (0,0) (1,0) (1,1) (0,1), 0.5 ns after p2d falls
.param t2 = {2 / fclk + 0.5n}
.param t3 = {3 / fclk + 0.5n}
.param t4 = {4 / fclk + 0.5n}
vsel ssel 0 pwl(0 0 {t2} 0 {t2 + 200p} {vdd} {t4} {vdd} {t4 + 200p} 0)
vsign ssign 0 pwl(0 0 {t3} 0 {t3 + 200p} {vdd})
xrsel ssel sel vss rppd w=4u l=0.5u
xrsign ssign sign vss rppd w=4u l=0.5u

xdut sel sign p1 p1d p2 p2d bot botb ref refb cm cmb sht shtb str strb crs crsb vdd vss weight_driver

* one pair's switches, as sized for the 9-unit weight
vvrefp vrefp 0 0.725
vvrefn vrefn 0 0.475
vvcm vcm 0 {vdd / 2}
vvcmi vcmi 0 0.3
xs_refp vrefp vrefp ref refb vdd vss tgate wn=8u wp=12u
xs_refn vrefn vrefn ref refb vdd vss tgate wn=8u wp=12u
xs_cmp vcm vcm cm cmb vdd vss tgate wn=8u wp=12u
xs_cmn vcm vcm cm cmb vdd vss tgate wn=8u wp=12u
xs_sht vcm vcm sht shtb vdd vss tgate wn=4u wp=6u
xs_botp vcmi vcmi bot botb vdd vss tgate wn=0.9u wp=0.3u
xs_botn vcmi vcmi bot botb vdd vss tgate wn=0.9u wp=0.3u
xs_strp vcmi vcmi str strb vdd vss tgate wn=0.8u wp=0.3u
xs_strn vcmi vcmi str strb vdd vss tgate wn=0.8u wp=0.3u
xs_crsp vcmi vcmi crs crsb vdd vss tgate wn=0.8u wp=0.3u
xs_crsn vcmi vcmi crs crsb vdd vss tgate wn=0.8u wp=0.3u

* 10 fF of wire a pin
xw1 bot vss cap_cmim w=2.6u l=2.6u
xw2 botb vss cap_cmim w=2.6u l=2.6u
xw3 ref vss cap_cmim w=2.6u l=2.6u
xw4 refb vss cap_cmim w=2.6u l=2.6u
xw5 cm vss cap_cmim w=2.6u l=2.6u
xw6 cmb vss cap_cmim w=2.6u l=2.6u
xw7 sht vss cap_cmim w=2.6u l=2.6u
xw8 shtb vss cap_cmim w=2.6u l=2.6u
xw9 str vss cap_cmim w=2.6u l=2.6u
xw10 strb vss cap_cmim w=2.6u l=2.6u
xw11 crs vss cap_cmim w=2.6u l=2.6u
xw12 crsb vss cap_cmim w=2.6u l=2.6u

.control
save sel sign p1 p1d p2 p2d bot botb ref refb cm cmb sht shtb str strb crs crsb vdd fclk vsel#branch vsign#branch
op
let tstop = 5.05 * (1 / v(fclk))
tran 5p $&tstop
let period = 1 / v(fclk)[0]
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] / 10
let vhi = v(vdd)[0] * 9 / 10

* logic, sampled mid p1d and mid p2 in clocks 1 to 4
compose selv values 0 0 1 1 0
compose signv values 0 0 0 1 1
let errors = 0
let k = 1
while k lt 5
  let s = selv[$&k]
  let g = signv[$&k]
  let ta = k * period + 0.25 * period + 0.4n
  let tb = k * period + 0.75 * period + 0.4n
  let expect_a = 0 * vector(12)
  let expect_a[0] = 1
  let expect_a[2] = s
  let expect_a[3] = 1 - s
  let expect_a[4] = 1 - s
  let expect_a[5] = s
  let expect_a[7] = 1
  let expect_a[9] = 1
  let expect_a[11] = 1
  let expect_b = 0 * vector(12)
  let expect_b[1] = 1
  let expect_b[3] = 1
  let expect_b[5] = 1
  let expect_b[6] = 1
  let expect_b[8] = 1 - s * g
  let expect_b[9] = s * g
  let expect_b[10] = s * g
  let expect_b[11] = 1 - s * g
  set clock = "$&k"
  let j = 0
  foreach node bot botb ref refb cm cmb sht shtb str strb crs crsb
    meas tran a_$node$clock find v($node) at=$&ta >> meas.log
    meas tran b_$node$clock find v($node) at=$&tb >> meas.log
    let ea = expect_a[$&j]
    let eb = expect_b[$&j]
    let errors = errors + (ea gt 0.5) * (a_$node$clock lt vhi) + (ea lt 0.5) * (a_$node$clock gt vlo)
    let errors = errors + (eb gt 0.5) * (b_$node$clock lt vhi) + (eb lt 0.5) * (b_$node$clock gt vlo)
    let j = j + 1
  end
  let k = k + 1
end

* delays from each phase to its pins, in clock 3 (sel, sign = 1, 1) and clock 4 (0, 1)
let c3 = 3 * period
let c4 = 4 * period
meas tran in_p1_r when v(p1)=$&vh rise=1 td=$&c3 >> meas.log
meas tran in_p1_f when v(p1)=$&vh fall=1 td=$&c3 >> meas.log
meas tran in_p2d_r when v(p2d)=$&vh rise=1 td=$&c3 >> meas.log
meas tran in_p2d_f when v(p2d)=$&vh fall=1 td=$&c3 >> meas.log
meas tran in_p1d_r when v(p1d)=$&vh rise=1 td=$&c3 >> meas.log
meas tran in_p1d_f when v(p1d)=$&vh fall=1 td=$&c3 >> meas.log
meas tran in_p2_r when v(p2)=$&vh rise=1 td=$&c3 >> meas.log
meas tran in_p2_f when v(p2)=$&vh fall=1 td=$&c3 >> meas.log
meas tran in4_p1d_r when v(p1d)=$&vh rise=1 td=$&c4 >> meas.log
meas tran in4_p1d_f when v(p1d)=$&vh fall=1 td=$&c4 >> meas.log
meas tran in4_p2_r when v(p2)=$&vh rise=1 td=$&c4 >> meas.log
meas tran in4_p2_f when v(p2)=$&vh fall=1 td=$&c4 >> meas.log
foreach node bot ref sht crs
  meas tran o_{$node}_r when v($node)=$&vh rise=1 td=$&c3 >> meas.log
  meas tran o_{$node}_f when v($node)=$&vh fall=1 td=$&c3 >> meas.log
  meas tran o_{$node}b_f when v({$node}b)=$&vh fall=1 td=$&c3 >> meas.log
  meas tran o_{$node}b_r when v({$node}b)=$&vh rise=1 td=$&c3 >> meas.log
end
foreach node cm str
  meas tran o_{$node}_r when v($node)=$&vh rise=1 td=$&c4 >> meas.log
  meas tran o_{$node}_f when v($node)=$&vh fall=1 td=$&c4 >> meas.log
  meas tran o_{$node}b_f when v({$node}b)=$&vh fall=1 td=$&c4 >> meas.log
  meas tran o_{$node}b_r when v({$node}b)=$&vh rise=1 td=$&c4 >> meas.log
end
let rise_x = vector(6)
let fall_x = vector(6)
let fall_xb = vector(6)
let rise_xb = vector(6)
let rise_x[0] = o_bot_r - in_p1_r
let fall_x[0] = o_bot_f - in_p1_f
let fall_xb[0] = o_botb_f - in_p1_r
let rise_xb[0] = o_botb_r - in_p1_f
let rise_x[1] = o_ref_r - in_p1d_r
let fall_x[1] = o_ref_f - in_p1d_f
let fall_xb[1] = o_refb_f - in_p1d_r
let rise_xb[1] = o_refb_r - in_p1d_f
let rise_x[2] = o_cm_r - in4_p1d_r
let fall_x[2] = o_cm_f - in4_p1d_f
let fall_xb[2] = o_cmb_f - in4_p1d_r
let rise_xb[2] = o_cmb_r - in4_p1d_f
let rise_x[3] = o_sht_r - in_p2d_r
let fall_x[3] = o_sht_f - in_p2d_f
let fall_xb[3] = o_shtb_f - in_p2d_r
let rise_xb[3] = o_shtb_r - in_p2d_f
let rise_x[4] = o_str_r - in4_p2_r
let fall_x[4] = o_str_f - in4_p2_f
let fall_xb[4] = o_strb_f - in4_p2_r
let rise_xb[4] = o_strb_r - in4_p2_f
let rise_x[5] = o_crs_r - in_p2_r
let fall_x[5] = o_crs_f - in_p2_f
let fall_xb[5] = o_crsb_f - in_p2_r
let rise_xb[5] = o_crsb_r - in_p2_f
let spreads = vector(4)
let spreads[0] = vecmax(rise_x) - vecmin(rise_x)
let spreads[1] = vecmax(fall_x) - vecmin(fall_x)
let spreads[2] = vecmax(fall_xb) - vecmin(fall_xb)
let spreads[3] = vecmax(rise_xb) - vecmin(rise_xb)
let skews = vector(12)
let skews[0] = rise_x[0] - fall_xb[0]
let skews[1] = rise_x[1] - fall_xb[1]
let skews[2] = rise_x[2] - fall_xb[2]
let skews[3] = rise_x[3] - fall_xb[3]
let skews[4] = rise_x[4] - fall_xb[4]
let skews[5] = rise_x[5] - fall_xb[5]
let skews[6] = fall_x[0] - rise_xb[0]
let skews[7] = fall_x[1] - rise_xb[1]
let skews[8] = fall_x[2] - rise_xb[2]
let skews[9] = fall_x[3] - rise_xb[3]
let skews[10] = fall_x[4] - rise_xb[4]
let skews[11] = fall_x[5] - rise_xb[5]
let extremes = vector(8)
let extremes[0] = vecmin(rise_x)
let extremes[1] = vecmax(rise_x)
let extremes[2] = vecmin(fall_x)
let extremes[3] = vecmax(fall_x)
let extremes[4] = vecmin(fall_xb)
let extremes[5] = vecmax(fall_xb)
let extremes[6] = vecmin(rise_xb)
let extremes[7] = vecmax(rise_xb)

* select and sign pin charge over their first rising edges
let ts1 = 2 / v(fclk)[0] + 0.5n
let ts2 = ts1 + 1n
let tg1 = 3 / v(fclk)[0] + 0.5n
let tg2 = tg1 + 1n
meas tran q_sel integ vsel#branch from=$&ts1 to=$&ts2 >> meas.log
meas tran q_sign integ vsign#branch from=$&tg1 to=$&tg2 >> meas.log

let logic_errors = errors
let delay_min_ps = vecmin(extremes) * 1e12
let delay_max_ps = vecmax(extremes) * 1e12
let delay_spread_ps = vecmax(spreads) * 1e12
let skew_max_ps = vecmax(abs(skews)) * 1e12
let sel_cin_ff = abs(q_sel) / v(vdd)[0] * 1e15
let sign_cin_ff = abs(q_sign) / v(vdd)[0] * 1e15
print logic_errors delay_min_ps delay_max_ps delay_spread_ps skew_max_ps sel_cin_ff sign_cin_ff

* delays per path (bot ref cm sht str crs), for the block notes
echo "rise_x_ps $&rise_x" > delays.txt
echo "fall_x_ps $&fall_x" >> delays.txt
echo "fall_xb_ps $&fall_xb" >> delays.txt
echo "rise_xb_ps $&rise_xb" >> delays.txt
.endc
.end
