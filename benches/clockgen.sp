* clockgen timing under its switch load
.option num_threads=1
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vss vss 0 0
vfclk fclk 0 {fclk}

* clock through 50 ohm with 200 ps edges
vclk src 0 pulse(0 {vdd} 5n 200p 200p {0.5 / fclk - 200p} {1 / fclk})
xrs src clk vss rppd w=4u l=0.5u

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clockgen

* Each phase pair drives about 1 mm of switch gates, and each pin 0.8 pF of wiring.
vchan chan 0 0.45
xg1 chan chan p1 p1b vdd vss tgate wn=1000u wp=1000u
xg1d chan chan p1d p1db vdd vss tgate wn=1000u wp=1000u
xg2 chan chan p2 p2b vdd vss tgate wn=1000u wp=1000u
xg2d chan chan p2d p2db vdd vss tgate wn=1000u wp=1000u
xw1 p1 vss cap_cmim w=23u l=23u
xw2 p1b vss cap_cmim w=23u l=23u
xw3 p1d vss cap_cmim w=23u l=23u
xw4 p1db vss cap_cmim w=23u l=23u
xw5 p2 vss cap_cmim w=23u l=23u
xw6 p2b vss cap_cmim w=23u l=23u
xw7 p2d vss cap_cmim w=23u l=23u
xw8 p2db vss cap_cmim w=23u l=23u

.control
save clk src p1 p1b p1d p1db p2 p2b p2d p2db vdd fclk vsup#branch vclk#branch
op
let tstop = 5n + 4.5 * (1 / v(fclk))
tran 5p $&tstop
let period = 1 / v(fclk)[0]
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] / 10
let vhi = v(vdd)[0] * 9 / 10

* third clock, starting at its rising edge
let t0 = 5n + 2 * period
let t1 = t0 + period
meas tran p1_r when v(p1)=$&vh rise=1 td=$&t0 > meas.log
meas tran p1_f when v(p1)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p1b_f when v(p1b)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p1b_r when v(p1b)=$&vh rise=1 td=$&t0 >> meas.log
meas tran p1d_r when v(p1d)=$&vh rise=1 td=$&t0 >> meas.log
meas tran p1d_f when v(p1d)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p1db_f when v(p1db)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p1db_r when v(p1db)=$&vh rise=1 td=$&t0 >> meas.log
meas tran p2_r when v(p2)=$&vh rise=1 td=$&t0 >> meas.log
meas tran p2_f when v(p2)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p2b_f when v(p2b)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p2b_r when v(p2b)=$&vh rise=1 td=$&t0 >> meas.log
meas tran p2d_r when v(p2d)=$&vh rise=1 td=$&t0 >> meas.log
meas tran p2d_f when v(p2d)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p2db_f when v(p2db)=$&vh fall=1 td=$&t0 >> meas.log
meas tran p2db_r when v(p2db)=$&vh rise=1 td=$&t0 >> meas.log

* clear gaps, from the last p1d or p1db tail to the first p2 or p2b start
meas tran p1d_f_end when v(p1d)=$&vlo fall=1 td=$&t0 >> meas.log
meas tran p1db_r_end when v(p1db)=$&vhi rise=1 td=$&t0 >> meas.log
meas tran p2_r_start when v(p2)=$&vlo rise=1 td=$&t0 >> meas.log
meas tran p2b_f_start when v(p2b)=$&vhi fall=1 td=$&t0 >> meas.log
meas tran p2d_f_end when v(p2d)=$&vlo fall=1 td=$&t0 >> meas.log
meas tran p2db_r_end when v(p2db)=$&vhi rise=1 td=$&t0 >> meas.log
meas tran p1_r_start when v(p1)=$&vlo rise=1 td=$&t0 >> meas.log
meas tran p1b_f_start when v(p1b)=$&vhi fall=1 td=$&t0 >> meas.log

* edges, 10 to 90 percent
let edges = vector(16)
let k = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran e_r_$node trig v($node) val=$&vlo rise=1 td=$&t0 targ v($node) val=$&vhi rise=1 td=$&t0 >> meas.log
  meas tran e_f_$node trig v($node) val=$&vhi fall=1 td=$&t0 targ v($node) val=$&vlo fall=1 td=$&t0 >> meas.log
  let edges[$&k] = e_r_$node
  let k = k + 1
  let edges[$&k] = e_f_$node
  let k = k + 1
end

* clk pin charge over one rising edge
let tq = 5n + 3 * period
let tq1 = tq + 1n
meas tran q_clk integ vclk#branch from=$&tq to=$&tq1 >> meas.log

* supply current over two clocks
meas tran q_sup integ vsup#branch from=$&t0 to=$&t1 >> meas.log

let gaps = vector(2)
let gaps[0] = p2_r - p1d_f
let gaps[1] = p1_r - p2d_f
let clears = vector(8)
let clears[0] = p2_r_start - p1d_f_end
let clears[1] = p2_r_start - p1db_r_end
let clears[2] = p2b_f_start - p1d_f_end
let clears[3] = p2b_f_start - p1db_r_end
let clears[4] = p1_r_start - p2d_f_end
let clears[5] = p1_r_start - p2db_r_end
let clears[6] = p1b_f_start - p2d_f_end
let clears[7] = p1b_f_start - p2db_r_end
let delays = vector(4)
let delays[0] = p1d_r - p1_r
let delays[1] = p1d_f - p1_f
let delays[2] = p2d_r - p2_r
let delays[3] = p2d_f - p2_f
let skews = vector(8)
let skews[0] = abs(p1_r - p1b_f)
let skews[1] = abs(p1_f - p1b_r)
let skews[2] = abs(p1d_r - p1db_f)
let skews[3] = abs(p1d_f - p1db_r)
let skews[4] = abs(p2_r - p2b_f)
let skews[5] = abs(p2_f - p2b_r)
let skews[6] = abs(p2d_r - p2db_f)
let skews[7] = abs(p2d_f - p2db_r)

let gap_min_ns = vecmin(gaps) * 1e9
let clear_min_ns = vecmin(clears) * 1e9
let p1d_delay_min_ns = vecmin(delays) * 1e9
let p1d_delay_max_ns = vecmax(delays) * 1e9
let skew_max_ps = vecmax(skews) * 1e12
let edge_min_ps = vecmin(edges) * 1e12
let edge_max_ps = vecmax(edges) * 1e12
let clk_cin_ff = abs(q_clk) / v(vdd)[0] * 1e15
let idd_ua = abs(q_sup) / period * 1e6
print gap_min_ns clear_min_ns p1d_delay_min_ns p1d_delay_max_ns skew_max_ps edge_min_ps edge_max_ps clk_cin_ff idd_ua

* timing detail, for the block notes
echo "gaps_ns $&gaps" > timing.txt
echo "clears_ns $&clears" >> timing.txt
echo "delays_ns $&delays" >> timing.txt
echo "skews_ps $&skews" >> timing.txt
echo "edges_ps $&edges" >> timing.txt
.endc
.end
