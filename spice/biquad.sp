* Fleischer-Laker low-pass biquad, fully differential
.include $ROOT/spice/biquad_caps.sp

.subckt biquad vgp vgn outp outn p1 p1b p1d p1db p2 p2b p2d p2db rst rstb
+ vbp vbpc vbnc vbn vcm vcmi vdd vss

* switch widths by family, Ron*C under 0.5 ns at slow and hot_low with the corner's own unit (tgate_ron bench)
.param wa_out=110u wpa_out=138u wa_vg=9.6u wpa_vg=0.3u
.param wc_out=24u wpc_out=34u wc_vg=2.4u wpc_vg=0.3u
.param wf_out=5.4u wpf_out=8.6u wf_vg=0.6u wpf_vg=0.3u
* reset switches clear the integrators within about 30 ns
.param wr_vg=0.56u wpr_vg=0.3u wr_out=4.7u wpr_out=7.4u

* Capacitors in 3 x 3 um cap_cmim units (13.98 fF), one instance a unit so that each
* draws its own mismatch (spice/biquad_caps.sp), PLUS plate on the virtual-ground side.
* Values from the design equations in the datasheet: D/A set w0, F/B sets Q,
* A against the weights sets the amplitude.

* integrator 1, integrates in p2
xota1 vgp vgn v1p v1n cmc1 vbp vbpc vbnc vbn vdd vss ota
xcmfb1 v1p v1n cmc1 vcm vbn p1 p1b p2 p2b vdd vss cmfb
* D, 305 units, sets the swing of integrator 1 to +-0.15 V a side
xd1p vgp v1n biquad_cap_d
xd1n vgn v1p biquad_cap_d

* A branch, 117 units, output of integrator 2 into integrator 1
xa1p ap_vg ap_in biquad_cap_a
xa1n an_vg an_in biquad_cap_a
xsa1p ap_in vcm p1d p1db vdd vss tgate wn={wa_out} wp={wpa_out}
xsa1n an_in vcm p1d p1db vdd vss tgate wn={wa_out} wp={wpa_out}
xsa2p ap_in outp p2d p2db vdd vss tgate wn={wa_out} wp={wpa_out}
xsa2n an_in outn p2d p2db vdd vss tgate wn={wa_out} wp={wpa_out}
xsa3p ap_vg vcmi p1 p1b vdd vss tgate wn={wa_vg} wp={wpa_vg}
xsa3n an_vg vcmi p1 p1b vdd vss tgate wn={wa_vg} wp={wpa_vg}
xsa4p ap_vg vgp p2 p2b vdd vss tgate wn={wa_vg} wp={wpa_vg}
xsa4n an_vg vgn p2 p2b vdd vss tgate wn={wa_vg} wp={wpa_vg}

* reset of integrator 1
xr1p vgp vcmi rst rstb vdd vss tgate wn={wr_vg} wp={wpr_vg}
xr1n vgn vcmi rst rstb vdd vss tgate wn={wr_vg} wp={wpr_vg}
xr1o v1p v1n rst rstb vdd vss tgate wn={wr_out} wp={wpr_out}

* C branch, 27 units, samples integrator 1 in p2 and delivers in p1
xc2p cp_vg cp_in biquad_cap_c
xc2n cn_vg cn_in biquad_cap_c
xsc1p cp_in v1p p2d p2db vdd vss tgate wn={wc_out} wp={wpc_out}
xsc1n cn_in v1n p2d p2db vdd vss tgate wn={wc_out} wp={wpc_out}
xsc2p cp_in vcm p1d p1db vdd vss tgate wn={wc_out} wp={wpc_out}
xsc2n cn_in vcm p1d p1db vdd vss tgate wn={wc_out} wp={wpc_out}
xsc3p cp_vg vcmi p2 p2b vdd vss tgate wn={wc_vg} wp={wpc_vg}
xsc3n cn_vg vcmi p2 p2b vdd vss tgate wn={wc_vg} wp={wpc_vg}
xsc4p cp_vg vg2p p1 p1b vdd vss tgate wn={wc_vg} wp={wpc_vg}
xsc4n cn_vg vg2n p1 p1b vdd vss tgate wn={wc_vg} wp={wpc_vg}

* integrator 2, integrates in p1
xota2 vg2p vg2n outp outn cmc2 vbp vbpc vbnc vbn vdd vss ota
xcmfb2 outp outn cmc2 vcm vbn p1 p1b p2 p2b vdd vss cmfb
* B, 83 units
xb2p vg2p outn biquad_cap_b
xb2n vg2n outp biquad_cap_b

* F damping, 6 units, crossed like B and reset in p2
xf2p fp_vg fp_in biquad_cap_f
xf2n fn_vg fn_in biquad_cap_f
xsf1p fp_in outn p1d p1db vdd vss tgate wn={wf_out} wp={wpf_out}
xsf1n fn_in outp p1d p1db vdd vss tgate wn={wf_out} wp={wpf_out}
xsf2p fp_in vcm p2d p2db vdd vss tgate wn={wf_out} wp={wpf_out}
xsf2n fn_in vcm p2d p2db vdd vss tgate wn={wf_out} wp={wpf_out}
xsf3p fp_vg vg2p p1 p1b vdd vss tgate wn={wf_vg} wp={wpf_vg}
xsf3n fn_vg vg2n p1 p1b vdd vss tgate wn={wf_vg} wp={wpf_vg}
xsf4p fp_vg vcmi p2 p2b vdd vss tgate wn={wf_vg} wp={wpf_vg}
xsf4n fn_vg vcmi p2 p2b vdd vss tgate wn={wf_vg} wp={wpf_vg}

* reset of integrator 2
xr2p vg2p vcmi rst rstb vdd vss tgate wn={wr_vg} wp={wpr_vg}
xr2n vg2n vcmi rst rstb vdd vss tgate wn={wr_vg} wp={wpr_vg}
xr2o outp outn rst rstb vdd vss tgate wn={wr_out} wp={wpr_out}

* wire load estimates, until the biquad is drawn
cw1p vgp vss 50f
cw1n vgn vss 50f
cw2p vg2p vss 50f
cw2n vg2n vss 50f
cwo1p v1p vss 100f
cwo1n v1n vss 100f
cwo2p outp vss 100f
cwo2n outn vss 100f
.ends biquad
