* biquad_core charge per volt of each capacitor, and the weight array's unit
.option num_threads=1
.option reltol=1e-6

vsup vdd 0 {vdd}
.csparam supply={vdd}
vss vss 0 0
vvcm vcm 0 {vdd / 2}
vvcmi vcmi 0 0.3

* Both integrators' virtual grounds are held at VCMI by bench sources, whose currents
* give the charge. The integrators' outputs are held at VCM and carry the test signal.
vvgp vgp 0 0.3
vvgn vgn 0 0.3
vvg2p vg2p 0 0.3
vvg2n vg2n 0 0.3
vv1p v1p 0 {vdd / 2} ac 0
vv1n v1n 0 {vdd / 2} ac 0 180
voutp outp 0 {vdd / 2} ac 0
voutn outn 0 {vdd / 2} ac 0 180

* Phases are held at DC, so that one transfer path is closed in each run. A 100 kHz
* signal of +1 on the P node and -1 on the N node then moves C x 2 pi f into each
* virtual ground, C being the charge per volt that the capacitor delivers. The
* switch time constants are under 1 ns, so the error is under 1e-6.
vp1 p1 0 0
vp1d p1d 0 0
vp2 p2 0 0
vp2d p2d 0 0
bp1b p1b 0 v = v(vdd) - v(p1)
bp1db p1db 0 v = v(vdd) - v(p1d)
bp2b p2b 0 v = v(vdd) - v(p2)
bp2db p2db 0 v = v(vdd) - v(p2d)
vrst rst 0 0
vrstb rstb 0 {vdd}

xdut vgp vgn v1p v1n vg2p vg2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+ vcm vcmi vdd vss biquad_core

* Weight array with every pair selected, phases held as in the weight_ratio bench
vwvrefp wvrefp 0 {vdd / 2 + vref / 2} ac 1
vwvrefn wvrefn 0 {vdd / 2 - vref / 2} ac 1 180
vwvgp wvgp 0 0.3
vwvgn wvgn 0 0.3
vwsel wsel 0 0
vwp1 wp1 0 0
vwp1d wp1d 0 {vdd}
vwp2 wp2 0 {vdd}
vwp2d wp2d 0 0

.subckt pair_drive select p1 p1d p2 p2d bot botb ref refb cm cmb sht shtb str strb crs crsb vdd
bbot bot 0 v = v(p1)
bref ref 0 v = v(p1d) * u(v(select) - 0.5)
bcm cm 0 v = v(p1d) * u(0.5 - v(select))
bsht sht 0 v = v(p2d)
bstr str 0 v = v(p2)
vcrs crs 0 0
bbotb botb 0 v = v(vdd) - v(bot)
brefb refb 0 v = v(vdd) - v(ref)
bcmb cmb 0 v = v(vdd) - v(cm)
bshtb shtb 0 v = v(vdd) - v(sht)
bstrb strb 0 v = v(vdd) - v(str)
bcrsb crsb 0 v = v(vdd) - v(crs)
.ends pair_drive

xd_c1 wsel wp1 wp1d wp2 wp2d bot_c1 botb_c1 ref_c1 refb_c1 cm_c1 cmb_c1 sht_c1 shtb_c1 str_c1 strb_c1 crs_c1 crsb_c1 vdd pair_drive
xd_c2 wsel wp1 wp1d wp2 wp2d bot_c2 botb_c2 ref_c2 refb_c2 cm_c2 cmb_c2 sht_c2 shtb_c2 str_c2 strb_c2 crs_c2 crsb_c2 vdd pair_drive
xd_c3 wsel wp1 wp1d wp2 wp2d bot_c3 botb_c3 ref_c3 refb_c3 cm_c3 cmb_c3 sht_c3 shtb_c3 str_c3 strb_c3 crs_c3 crsb_c3 vdd pair_drive
xd_c4 wsel wp1 wp1d wp2 wp2d bot_c4 botb_c4 ref_c4 refb_c4 cm_c4 cmb_c4 sht_c4 shtb_c4 str_c4 strb_c4 crs_c4 crsb_c4 vdd pair_drive
xd_a1 wsel wp1 wp1d wp2 wp2d bot_a1 botb_a1 ref_a1 refb_a1 cm_a1 cmb_a1 sht_a1 shtb_a1 str_a1 strb_a1 crs_a1 crsb_a1 vdd pair_drive
xd_a2 wsel wp1 wp1d wp2 wp2d bot_a2 botb_a2 ref_a2 refb_a2 cm_a2 cmb_a2 sht_a2 shtb_a2 str_a2 strb_a2 crs_a2 crsb_a2 vdd pair_drive
xd_a3 wsel wp1 wp1d wp2 wp2d bot_a3 botb_a3 ref_a3 refb_a3 cm_a3 cmb_a3 sht_a3 shtb_a3 str_a3 strb_a3 crs_a3 crsb_a3 vdd pair_drive
xd_a4 wsel wp1 wp1d wp2 wp2d bot_a4 botb_a4 ref_a4 refb_a4 cm_a4 cmb_a4 sht_a4 shtb_a4 str_a4 strb_a4 crs_a4 crsb_a4 vdd pair_drive
xd_b1 wsel wp1 wp1d wp2 wp2d bot_b1 botb_b1 ref_b1 refb_b1 cm_b1 cmb_b1 sht_b1 shtb_b1 str_b1 strb_b1 crs_b1 crsb_b1 vdd pair_drive
xd_b2 wsel wp1 wp1d wp2 wp2d bot_b2 botb_b2 ref_b2 refb_b2 cm_b2 cmb_b2 sht_b2 shtb_b2 str_b2 strb_b2 crs_b2 crsb_b2 vdd pair_drive
xd_b3 wsel wp1 wp1d wp2 wp2d bot_b3 botb_b3 ref_b3 refb_b3 cm_b3 cmb_b3 sht_b3 shtb_b3 str_b3 strb_b3 crs_b3 crsb_b3 vdd pair_drive
xd_b4 wsel wp1 wp1d wp2 wp2d bot_b4 botb_b4 ref_b4 refb_b4 cm_b4 cmb_b4 sht_b4 shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4 vdd pair_drive

xweights wvrefp wvrefn vcm vcmi wvgp wvgn
+ bot_c1 botb_c1 ref_c1 refb_c1 cm_c1 cmb_c1 sht_c1 shtb_c1 str_c1 strb_c1 crs_c1 crsb_c1
+ bot_c2 botb_c2 ref_c2 refb_c2 cm_c2 cmb_c2 sht_c2 shtb_c2 str_c2 strb_c2 crs_c2 crsb_c2
+ bot_c3 botb_c3 ref_c3 refb_c3 cm_c3 cmb_c3 sht_c3 shtb_c3 str_c3 strb_c3 crs_c3 crsb_c3
+ bot_c4 botb_c4 ref_c4 refb_c4 cm_c4 cmb_c4 sht_c4 shtb_c4 str_c4 strb_c4 crs_c4 crsb_c4
+ bot_a1 botb_a1 ref_a1 refb_a1 cm_a1 cmb_a1 sht_a1 shtb_a1 str_a1 strb_a1 crs_a1 crsb_a1
+ bot_a2 botb_a2 ref_a2 refb_a2 cm_a2 cmb_a2 sht_a2 shtb_a2 str_a2 strb_a2 crs_a2 crsb_a2
+ bot_a3 botb_a3 ref_a3 refb_a3 cm_a3 cmb_a3 sht_a3 shtb_a3 str_a3 strb_a3 crs_a3 crsb_a3
+ bot_a4 botb_a4 ref_a4 refb_a4 cm_a4 cmb_a4 sht_a4 shtb_a4 str_a4 strb_a4 crs_a4 crsb_a4
+ bot_b1 botb_b1 ref_b1 refb_b1 cm_b1 cmb_b1 sht_b1 shtb_b1 str_b1 strb_b1 crs_b1 crsb_b1
+ bot_b2 botb_b2 ref_b2 refb_b2 cm_b2 cmb_b2 sht_b2 shtb_b2 str_b2 strb_b2 crs_b2 crsb_b2
+ bot_b3 botb_b3 ref_b3 refb_b3 cm_b3 cmb_b3 sht_b3 shtb_b3 str_b3 strb_b3 crs_b3 crsb_b3
+ bot_b4 botb_b4 ref_b4 refb_b4 cm_b4 cmb_b4 sht_b4 shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4
+ vdd vss weight_array

.control
save vvgp#branch vvgn#branch vvg2p#branch vvg2n#branch vwvgp#branch vwvgn#branch
echo "path p_ff n_ff" > caps.txt

* one run: closed phases, driven pair, then the charge per volt on the chosen virtual grounds
* p2 closed: A and B from the outputs, D from integrator 1's output
alter vp2 dc = $&supply
alter vp2d dc = $&supply
alter @voutp[acmag] = 1
alter @voutn[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let ap = imag(vvgp#branch) / omega * 1e15
let an = -imag(vvgn#branch) / omega * 1e15
let bp = -imag(vvg2p#branch) / omega * 1e15
let bn = imag(vvg2n#branch) / omega * 1e15
echo "a $&ap $&an" >> caps.txt
echo "b $&bp $&bn" >> caps.txt
destroy all
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0
alter @vv1p[acmag] = 1
alter @vv1n[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let dp = -imag(vvgp#branch) / omega * 1e15
let dn = imag(vvgn#branch) / omega * 1e15
echo "d $&dp $&dn" >> caps.txt
destroy all

* C's path: sampled plate on integrator 1 (p2d), other plate on integrator 2 (p1)
alter vp2 dc = 0
alter vp1 dc = $&supply
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let cp = imag(vvg2p#branch) / omega * 1e15
let cn = -imag(vvg2n#branch) / omega * 1e15
echo "c $&cp $&cn" >> caps.txt
destroy all

* p1 closed: B with F from the outputs
alter vp2d dc = 0
alter vp1d dc = $&supply
alter @vv1p[acmag] = 0
alter @vv1n[acmag] = 0
alter @voutp[acmag] = 1
alter @voutn[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let bfp = -imag(vvg2p#branch) / omega * 1e15
let bfn = imag(vvg2n#branch) / omega * 1e15
echo "bf $&bfp $&bfn" >> caps.txt
destroy all

* Weight array: the references' own coupling with no pair selected, then every pair
foreach select 0 1
  alter vwsel dc = $select
  ac lin 1 100k 100k
  let omega = 2 * pi * real(frequency)
  let wp = imag(vwvgp#branch) / omega * 1e15
  let wn = -imag(vwvgn#branch) / omega * 1e15
  echo "weights_$select $&wp $&wn" >> caps.txt
  destroy all
end
.endc

.end
