* tgate on-resistance across the supply
.option num_threads=1

* supply and gate drive
vsup vdd 0 {vdd}
vss vss 0 0

* swept node, a fraction of vdd
vx x 0 0
ea a 0 x 0 {vdd}

* unit devices
xtg a btg vdd 0 vdd vss tgate wn=1u wp=1u
vtg a btg 1m
xn a vdd bn vss sg13_lv_nmos w=1u l=0.13u ng=1
vn a bn 1m
xp a vss bp vdd sg13_lv_pmos w=1u l=0.13u ng=1
vp a bp 1m

* switch families as sized
xref_p a b1 vdd 0 vdd vss tgate wn=8u wp=12u
v1 a b1 1m
xref_n a b2 vdd 0 vdd vss tgate wn=8u wp=12u
v2 a b2 1m
xcm a b3 vdd 0 vdd vss tgate wn=8u wp=12u
v3 a b3 1m
xsht a b4 vdd 0 vdd vss tgate wn=4u wp=6u
v4 a b4 1m
xbot a b5 vdd 0 vdd vss tgate wn=0.9u wp=0.3u
v5 a b5 1m
xa_out a b6 vdd 0 vdd vss tgate wn=110u wp=138u
v6 a b6 1m
xa_vg a b7 vdd 0 vdd vss tgate wn=9.6u wp=0.3u
v7 a b7 1m
xc_out a b8 vdd 0 vdd vss tgate wn=24u wp=34u
v8 a b8 1m
xc_vg a b9 vdd 0 vdd vss tgate wn=2.4u wp=0.3u
v9 a b9 1m
xf_out a b10 vdd 0 vdd vss tgate wn=5.4u wp=8.6u
v10 a b10 1m
xf_vg a b11 vdd 0 vdd vss tgate wn=0.6u wp=0.3u
v11 a b11 1m
xcmfb_vcm a b12 vdd 0 vdd vss tgate wn=1.8u wp=2.6u
v12 a b12 1m
xcmfb_vbn a b13 vdd 0 vdd vss tgate wn=0.5u wp=0.3u
v13 a b13 1m
xrst_vg a b14 vdd 0 vdd vss tgate wn=0.56u wp=0.3u
v14 a b14 1m
xrst_out a b15 vdd 0 vdd vss tgate wn=4.7u wp=7.4u
v15 a b15 1m

* one unit capacitor, read in a short AC run at the corner's capacitance
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=3u l=3u

.control
dc vx 0 1 0.0025
let vnode = v(a)
let ron_tg = -1m / i(vtg)
let ron_n = -1m / i(vn)
let ron_p = -1m / i(vp)
wrdata ron_unit.dat vnode ron_tg ron_n ron_p

* Ron times C, worst over each family's node band, in units of its limit
let cu = 13.98f
let r1 = -1m / i(v1)
let r2 = -1m / i(v2)
let r3 = -1m / i(v3)
let r4 = -1m / i(v4)
let r5 = -1m / i(v5)
let r6 = -1m / i(v6)
let r7 = -1m / i(v7)
let r8 = -1m / i(v8)
let r9 = -1m / i(v9)
let r10 = -1m / i(v10)
let r11 = -1m / i(v11)
let r12 = -1m / i(v12)
let r13 = -1m / i(v13)
let r14 = -1m / i(v14)
let r15 = -1m / i(v15)
wrdata ron_families.dat vnode r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
let rc = vector(15)
let rc[0] = vecmax(r1 * (vnode ge 0.55) * (vnode le 0.80)) * 9 * cu / 0.5n
let rc[1] = vecmax(r2 * (vnode ge 0.40) * (vnode le 0.65)) * 9 * cu / 0.5n
let rc[2] = vecmax(r3 * (vnode ge 0.40) * (vnode le 0.80)) * 9 * cu / 0.5n
let rc[3] = vecmax(r4 * (vnode ge 0.40) * (vnode le 0.80)) * 4.5 * cu / 0.5n
let rc[4] = vecmax(r5 * (vnode ge 0.25) * (vnode le 0.35)) * 9 * cu / 0.5n
let rc[5] = vecmax(r6 * (vnode ge 0.42) * (vnode le 0.75)) * 117 * cu / 0.5n
let rc[6] = vecmax(r7 * (vnode ge 0.25) * (vnode le 0.35)) * 117 * cu / 0.5n
let rc[7] = vecmax(r8 * (vnode ge 0.42) * (vnode le 0.75)) * 27 * cu / 0.5n
let rc[8] = vecmax(r9 * (vnode ge 0.25) * (vnode le 0.35)) * 27 * cu / 0.5n
let rc[9] = vecmax(r10 * (vnode ge 0.42) * (vnode le 0.75)) * 6 * cu / 0.5n
let rc[10] = vecmax(r11 * (vnode ge 0.25) * (vnode le 0.35)) * 6 * cu / 0.5n
let rc[11] = vecmax(r12 * (vnode ge 0.55) * (vnode le 0.65)) * 2 * cu / 0.5n
let rc[12] = vecmax(r13 * (vnode ge 0.25) * (vnode le 0.4)) * 2 * cu / 0.5n
let rc[13] = vecmax(r14 * (vnode ge 0.25) * (vnode le 0.35)) * 300 * cu / 30n
let rc[14] = vecmax(r15 * (vnode ge 0.42) * (vnode le 0.75)) * 300 * cu / 30n
print rc > rc_families.txt
let ron_unit_peak_kohm = vecmax(ron_tg) / 1000
let rc_over_limit_max = vecmax(rc)
print ron_unit_peak_kohm
print rc_over_limit_max

* The families above use the nominal unit. The capacitor corners move it by about
* 10 percent, so the same worst case is also given with the corner's own unit.
set rc_nominal = $&rc_over_limit_max
ac lin 1 1e6 1e6
let unit_cap_ff = abs(imag(i(vunit))) / (2 * pi * 1e6) * 1e15
let rc_corner_over_limit_max = $rc_nominal * unit_cap_ff / 13.98
print unit_cap_ff
print rc_corner_over_limit_max
.endc
.end
