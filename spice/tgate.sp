* transmission gate
* Fingers are at most 2 um wide. The kit's NMOS gets stronger per um with wider fingers,
* and its model goes astray on single fingers far wider than that.
.subckt tgate a b on onb vdd vss wn=1u wp=1u l=0.13u
xn a on b vss sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn / 2e-6 - 1e-3))}
xp a onb b vdd sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp / 2e-6 - 1e-3))}
.ends tgate
