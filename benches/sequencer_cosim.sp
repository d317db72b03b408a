* sequencer co-simulation with inverter loads
.option num_threads=1
.option method=gear reltol=1e-4

.param tclk={1/fclk}
.csparam tclk={1/fclk}
.csparam vdd={vdd}

* supply
vdd vdd 0 {vdd}

* p2, reset and cancel through about 50 ohm
* RST_N rises at clock 4, falls at 40 and rises at 43. CANCEL is low from clock 20 to 33.
vclk clk_source 0 pulse(0 {vdd} {0.2*tclk} 200p 200p {0.45*tclk-200p} {tclk})
xrclk clk_source p2 0 rppd w=4u l=0.5u
vrst rst_source 0 pwl(0 0 {4.1*tclk} 0 {4.1*tclk+200p} {vdd} {40.1*tclk} {vdd} {40.1*tclk+200p} 0
+ {43.1*tclk} 0 {43.1*tclk+200p} {vdd})
xrrst rst_source rst_n 0 rppd w=4u l=0.5u
vcancel cancel_source 0 pwl(0 {vdd} {20.1*tclk} {vdd} {20.1*tclk+200p} 0 {33.1*tclk} 0
+ {33.1*tclk+200p} {vdd})
xrcancel cancel_source cancel 0 rppd w=4u l=0.5u

.include $ROOT/spice/sequencer_cosim.inc

* first stage of each weight driver
.subckt load_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends load_inverter

xload_c1 sel_c1 load_c1 vdd 0 load_inverter
xload_c2 sel_c2 load_c2 vdd 0 load_inverter
xload_c3 sel_c3 load_c3 vdd 0 load_inverter
xload_c4 sel_c4 load_c4 vdd 0 load_inverter
xload_sc sign_c load_sc vdd 0 load_inverter
xload_a1 sel_a1 load_a1 vdd 0 load_inverter
xload_a2 sel_a2 load_a2 vdd 0 load_inverter
xload_a3 sel_a3 load_a3 vdd 0 load_inverter
xload_a4 sel_a4 load_a4 vdd 0 load_inverter
xload_sa sign_a load_sa vdd 0 load_inverter
xload_b1 sel_b1 load_b1 vdd 0 load_inverter
xload_b2 sel_b2 load_b2 vdd 0 load_inverter
xload_b3 sel_b3 load_b3 vdd 0 load_inverter
xload_b4 sel_b4 load_b4 vdd 0 load_inverter
xload_sb sign_b load_sb vdd 0 load_inverter

.control
save p2 rst_n cancel sel_c1 sel_c2 sel_c3 sel_c4 sign_c sel_a1 sel_a2 sel_a3 sel_a4 sign_a
+ sel_b1 sel_b2 sel_b3 sel_b4 sign_b
let clocks = 50
let tstep = tclk/100
let tstop = clocks*tclk
tran $&tstep $&tstop
* The sample and edge indices below count in steps of tclk/100.
linearize p2 rst_n cancel sel_c1 sel_c2 sel_c3 sel_c4 sign_c sel_a1 sel_a2 sel_a3 sel_a4 sign_a
+ sel_b1 sel_b2 sel_b3 sel_b4 sign_b

* expected selects and sign for each step
compose weight values 0 1 2 3 4 4 3 2 1 0 1 2 3 4 4 3 2 1
compose negative values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1

* reference state
let step = 0
let run1 = 0
let run2 = 0
let cancel1 = 0
let cancel2 = 0
let valid = 0
let enable = 0
let sequence_errors = 0
let sign_errors = 0
foreach name c a b
  let previous_weight_$name = 0
  let previous_sign_$name = 0
end

* Clock k is sampled at 0.3 of its period. The falling edge before it, at
* 0.65 of the previous period, first updates the reference state.
let k = 0
while k lt clocks
  let sample = 100*k + 30
  let edge = 100*k - 36
  let reset_low = v(rst_n)[sample] lt vdd/2
  if k gt 0
    if v(rst_n)[edge] lt vdd/2
      let reset_low = 1
    end
  end
  if reset_low
    let step = 0
    let run1 = 0
    let run2 = 0
    let cancel1 = 0
    let cancel2 = 0
    let valid = 0
    let enable = 0
  else
    if k gt 0
      if run2
        let step = (step + 1) % 18
        let valid = 1
        let enable = cancel2
      end
      let run2 = run1
      let run1 = 1
      let cancel2 = cancel1
      let cancel1 = v(cancel)[edge] gt vdd/2
    end
  end

  * sets C, A and B play the step, two ahead and two behind
  let set = 0
  foreach name c a b
    if set eq 0
      let offset = 0
      let active = valid
    end
    if set eq 1
      let offset = 2
      let active = valid*enable
    end
    if set eq 2
      let offset = 16
      let active = valid*enable
    end
    let played = (step + offset) % 18
    let expect_weight = active*weight[played]
    let expect_sign = active*negative[played]

    let seen_weight = 0
    let seen_count = 0
    foreach index 1 2 3 4
      let level = v(sel_$name$index)[sample]
      if level gt 0.9*vdd
        let seen_weight = $index
        let seen_count = seen_count + 1
      end
      if level gt 0.1*vdd
        if level lt 0.9*vdd
          let sequence_errors = sequence_errors + 1
        end
      end
    end
    let level = v(sign_$name)[sample]
    let seen_sign = level gt vdd/2
    if level gt 0.1*vdd
      if level lt 0.9*vdd
        let sequence_errors = sequence_errors + 1
      end
    end
    if seen_count gt 1
      let sequence_errors = sequence_errors + 1
    end
    if seen_weight ne expect_weight
      let sequence_errors = sequence_errors + 1
    end
    if seen_sign ne expect_sign
      let sequence_errors = sequence_errors + 1
    end

    * a sign may flip only next to an unselected step
    if seen_sign ne previous_sign_$name
      if seen_weight gt 0
        if previous_weight_$name gt 0
          let sign_errors = sign_errors + 1
        end
      end
    end
    let previous_weight_$name = seen_weight
    let previous_sign_$name = seen_sign
    let set = set + 1
  end
  let k = k + 1
end

echo sequence_errors = $&sequence_errors
echo sign_errors = $&sign_errors
.endc
.end
