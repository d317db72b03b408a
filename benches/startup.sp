startup: bias reference after a supply ramp
.option num_threads=1
.option method=gear reltol=1e-4

* The supply ramps from 0 to vdd in 10 us, a typical on-chip ramp, and holds for 40 us.
vsupply vdd 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd})

* bias with both amplifiers as its load. Their control gates sit on vbn, the value
* that the common-mode feedback settles to.
xbias vbp vbpc vbnc vbn vcm vcmi vdd 0 bias
xota1 vcmi vcmi out1p out1n vbn vbp vbpc vbnc vbn vdd 0 ota
xota2 vcmi vcmi out2p out2n vbn vbp vbpc vbnc vbn vdd 0 ota

.control
set noaskquit
tran 5n 60u
linearize v(xbias.src) v(vdd) v(xbias.start)

* the core resistor voltage is the reference current times a fixed resistance
let reference = v(xbias.src)
wrdata startup_wave reference v(vdd) v(xbias.start)
let points = length(reference)
let final = mean(reference[points-200,points-1])
let t90 = 1u + 0.9*10u
let limit = 0.01*final
let last_out = -1
let j = points - 1
while j >= 0
  if abs(reference[j] - final) > limit
    let last_out = time[j]
    let j = -1
  end
  let j = j - 1
end

if final < 1m
  echo "startup: reference stayed off"
  quit 1
end
if last_out < 0
  echo "startup: reference never left its final band"
  quit 1
end
let settle = (last_out - t90)/1u
echo "settle_us = $&settle"
.endc
.end
