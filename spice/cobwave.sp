* Cobwave sine stimulus generator, top level
.subckt cobwave vdd vss clk rst_n cancel vrefp vrefn outp outn

* clocks, reset and bias
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clockgen
xreset rst_n rst rstb vdd vss resetbuf
xbias vbp vbpc vbnc vbn vcm vcmi vdd vss bias

* step sequencer in Icarus, advances on the falling edge of p2
.include $ROOT/spice/sequencer_cosim.inc

* one driver a weight pair
xdrive_c1 sel_c1 sign_c p1 p1d p2 p2d bot_c1 botb_c1 ref_c1 refb_c1 cm_c1 cmb_c1 sht_c1 shtb_c1 str_c1 strb_c1 crs_c1 crsb_c1 vdd vss weight_driver
xdrive_c2 sel_c2 sign_c p1 p1d p2 p2d bot_c2 botb_c2 ref_c2 refb_c2 cm_c2 cmb_c2 sht_c2 shtb_c2 str_c2 strb_c2 crs_c2 crsb_c2 vdd vss weight_driver
xdrive_c3 sel_c3 sign_c p1 p1d p2 p2d bot_c3 botb_c3 ref_c3 refb_c3 cm_c3 cmb_c3 sht_c3 shtb_c3 str_c3 strb_c3 crs_c3 crsb_c3 vdd vss weight_driver
xdrive_c4 sel_c4 sign_c p1 p1d p2 p2d bot_c4 botb_c4 ref_c4 refb_c4 cm_c4 cmb_c4 sht_c4 shtb_c4 str_c4 strb_c4 crs_c4 crsb_c4 vdd vss weight_driver
xdrive_a1 sel_a1 sign_a p1 p1d p2 p2d bot_a1 botb_a1 ref_a1 refb_a1 cm_a1 cmb_a1 sht_a1 shtb_a1 str_a1 strb_a1 crs_a1 crsb_a1 vdd vss weight_driver
xdrive_a2 sel_a2 sign_a p1 p1d p2 p2d bot_a2 botb_a2 ref_a2 refb_a2 cm_a2 cmb_a2 sht_a2 shtb_a2 str_a2 strb_a2 crs_a2 crsb_a2 vdd vss weight_driver
xdrive_a3 sel_a3 sign_a p1 p1d p2 p2d bot_a3 botb_a3 ref_a3 refb_a3 cm_a3 cmb_a3 sht_a3 shtb_a3 str_a3 strb_a3 crs_a3 crsb_a3 vdd vss weight_driver
xdrive_a4 sel_a4 sign_a p1 p1d p2 p2d bot_a4 botb_a4 ref_a4 refb_a4 cm_a4 cmb_a4 sht_a4 shtb_a4 str_a4 strb_a4 crs_a4 crsb_a4 vdd vss weight_driver
xdrive_b1 sel_b1 sign_b p1 p1d p2 p2d bot_b1 botb_b1 ref_b1 refb_b1 cm_b1 cmb_b1 sht_b1 shtb_b1 str_b1 strb_b1 crs_b1 crsb_b1 vdd vss weight_driver
xdrive_b2 sel_b2 sign_b p1 p1d p2 p2d bot_b2 botb_b2 ref_b2 refb_b2 cm_b2 cmb_b2 sht_b2 shtb_b2 str_b2 strb_b2 crs_b2 crsb_b2 vdd vss weight_driver
xdrive_b3 sel_b3 sign_b p1 p1d p2 p2d bot_b3 botb_b3 ref_b3 refb_b3 cm_b3 cmb_b3 sht_b3 shtb_b3 str_b3 strb_b3 crs_b3 crsb_b3 vdd vss weight_driver
xdrive_b4 sel_b4 sign_b p1 p1d p2 p2d bot_b4 botb_b4 ref_b4 refb_b4 cm_b4 cmb_b4 sht_b4 shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4 vdd vss weight_driver

* weight array and biquad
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
+ shtb_b4 str_b4 strb_b4 crs_b4 crsb_b4 vdd vss weight_array
xfilter vgp vgn outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+ vbp vbpc vbnc vbn vcm vcmi vdd vss biquad
.ends cobwave
