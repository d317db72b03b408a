* weight_array charge ratios, one pair at a time
.option num_threads=1
.option reltol=1e-6

vsup vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vdd / 2}
vvcmi vcmi 0 0.3

* Both virtual grounds are held at VCMI by bench sources, whose currents give the charge.
vvgp vgp 0 0.3
vvgn vgn 0 0.3

* The phases are held at DC so that one pair's transfer path is closed: top plates on the
* references (p1d), bottom plates on the virtual grounds (p2), no short (p2d) and no
* bottom-plate reset (p1). A 100 kHz signal of +1 on VREFP and -1 on VREFN then moves
* C x 2 pi f into each virtual ground, C being the charge the pair delivers per volt of
* reference step. Switch time constants are under 1 ns, so the error is under 1e-6.
vp1 p1 0 0
vp1d p1d 0 {vdd}
vp2 p2 0 {vdd}
vp2d p2d 0 0
vvrefp vrefp 0 {vdd / 2 + vref / 2} ac 1
vvrefn vrefn 0 {vdd / 2 - vref / 2} ac 1 180

* Unselected pairs hold their top plates at VCM, as in the generator.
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

vsel_none sel_none 0 0
vsel_c1 sel_c1 0 0
vsel_c2 sel_c2 0 0
vsel_c3 sel_c3 0 0
vsel_c4 sel_c4 0 0
vsel_a1 sel_a1 0 0
vsel_a2 sel_a2 0 0
vsel_a3 sel_a3 0 0
vsel_a4 sel_a4 0 0
vsel_b1 sel_b1 0 0
vsel_b2 sel_b2 0 0
vsel_b3 sel_b3 0 0
vsel_b4 sel_b4 0 0

xd_c1 sel_c1 p1 p1d p2 p2d bot_c1 botb_c1 ref_c1 refb_c1 cm_c1 cmb_c1 sht_c1 shtb_c1 str_c1 strb_c1 crs_c1 crsb_c1 vdd pair_drive
xd_c2 sel_c2 p1 p1d p2 p2d bot_c2 botb_c2 ref_c2 refb_c2 cm_c2 cmb_c2 sht_c2 shtb_c2 str_c2 strb_c2 crs_c2 crsb_c2 vdd pair_drive
xd_c3 sel_c3 p1 p1d p2 p2d bot_c3 botb_c3 ref_c3 refb_c3 cm_c3 cmb_c3 sht_c3 shtb_c3 str_c3 strb_c3 crs_c3 crsb_c3 vdd pair_drive
xd_c4 sel_c4 p1 p1d p2 p2d bot_c4 botb_c4 ref_c4 refb_c4 cm_c4 cmb_c4 sht_c4 shtb_c4 str_c4 strb_c4 crs_c4 crsb_c4 vdd pair_drive
xd_a1 sel_a1 p1 p1d p2 p2d bot_a1 botb_a1 ref_a1 refb_a1 cm_a1 cmb_a1 sht_a1 shtb_a1 str_a1 strb_a1 crs_a1 crsb_a1 vdd pair_drive
xd_a2 sel_a2 p1 p1d p2 p2d bot_a2 botb_a2 ref_a2 refb_a2 cm_a2 cmb_a2 sht_a2 shtb_a2 str_a2 strb_a2 crs_a2 crsb_a2 vdd pair_drive
xd_a3 sel_a3 p1 p1d p2 p2d bot_a3 botb_a3 ref_a3 refb_a3 cm_a3 cmb_a3 sht_a3 shtb_a3 str_a3 strb_a3 crs_a3 crsb_a3 vdd pair_drive
xd_a4 sel_a4 p1 p1d p2 p2d bot_a4 botb_a4 ref_a4 refb_a4 cm_a4 cmb_a4 sht_a4 shtb_a4 str_a4 strb_a4 crs_a4 crsb_a4 vdd pair_drive
xd_b1 sel_b1 p1 p1d p2 p2d bot_b1 botb_b1 ref_b1 refb_b1 cm_b1 cmb_b1 sht_b1 shtb_b1 str_b1 strb_b1 crs_b1 crsb_b1 vdd pair_drive
xd_b2 sel_b2 p1 p1d p2 p2d bot_b2 botb_b2 ref_b2 refb_b2 cm_b2 cmb_b2 sht_b2 shtb_b2 str_b2 strb_b2 crs_b2 crsb_b2 vdd pair_drive
xd_b3 sel_b3 p1 p1d p2 p2d bot_b3 botb_b3 ref_b3 refb_b3 cm_b3 cmb_b3 sht_b3 shtb_b3 str_b3 strb_b3 crs_b3 crsb_b3 vdd pair_drive
xd_b4 sel_b4 p1 p1d p2 p2d bot_b4 botb_b4 ref_b4 refb_b4 cm_b4 cmb_b4 sht_b4 shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4 vdd pair_drive

xdut vrefp vrefn vcm vcmi vgp vgn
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
save vvgp#branch vvgn#branch
* The references' own wiring also couples into the virtual grounds, so the run with no
* pair selected is taken off every pair's figure.
echo "pair cp_ff cn_ff" > pairs.txt
foreach pair none c1 c2 c3 c4 a1 a2 a3 a4 b1 b2 b3 b4
  alter vsel_$pair dc = 1
  ac lin 1 100k 100k
  let omega = 2 * pi * real(frequency)
  let cp = imag(vvgp#branch) / omega * 1e15
  let cn = -imag(vvgn#branch) / omega * 1e15
  echo "$pair $&cp $&cn" >> pairs.txt
  alter vsel_$pair dc = 0
  destroy all
end
.endc

.end
