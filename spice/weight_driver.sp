* switch driver for one weight pair
.subckt weight_driver sel sign p1 p1d p2 p2d bot botb ref refb cm cmb sht shtb str strb crs crsb vdd vss

* select and sign decode
xselb_n selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 4 fF on the sel pin
xselb_p selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS, switches mid-rail
xselt_n selt selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, drives one NAND input
xselt_p selt selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
xsignb_n signb sign vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ about 4 fF on the sign pin
xsignb_p signb sign vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS, switches mid-rail
xcross_na cross selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xcross_nb cross signb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum
xcross_pa crossp selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum stack
xcross_pb cross signb crossp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum stack
xstraight_n straight cross vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, drives one NAND input
xstraight_p straight cross vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS

* Each path is a NAND2 into an inverter. The NAND drives the complement pin and the inverter the
* true pin, each inverter at about unit fanout to keep the pair within 70 ps. The ungated phases
* go through the same NAND with one input tied high, so that all six paths keep one delay.

* bottom plates to vcmi, 11 fF a pin
xbotb_na botb p1 botbs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 18 fF with the inverter, same delay as the others
xbotb_nb botbs vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ tied on, matches the gated paths
xbotb_pa botb p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xbotb_pb botb vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ tied off, keeps the gated paths' output load
xbot_n bot botb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit fanout into 12 fF
xbot_p bot botb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges

* top plates to the references, 14 fF a pin
xrefb_na refb p1d refbs vss sg13_lv_nmos w=2.4u l=0.13u ng=2 $ 22 fF with the inverter
xrefb_nb refbs selt vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 $ same stack as the clock input
xrefb_pa refb p1d vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ matches the NMOS stack
xrefb_pb refb selt vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ matches the NMOS stack
xref_n ref refb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit fanout into 14 fF
xref_p ref refb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges

* top plates to vcm, 29 fF on cm and 38 fF on cmb
xcmb_na cmb p1d cmbs vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 56 fF with the inverter
xcmb_nb cmbs selb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ same stack as the clock input
xcmb_pa cmb p1d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ matches the NMOS stack
xcmb_pb cmb selb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ matches the NMOS stack
xcm_n cm cmb vss vss sg13_lv_nmos w=5u l=0.13u ng=3 $ unit fanout into 29 fF
xcm_p cm cmb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5 $ twice the NMOS for equal edges

* top-plate short, 11 fF on sht and 21 fF on shtb
xshtb_na shtb p2d shtbs vss sg13_lv_nmos w=3u l=0.13u ng=2 $ 28 fF with the inverter
xshtb_nb shtbs vdd vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ tied on, matches the gated paths
xshtb_pa shtb p2d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ matches the NMOS stack
xshtb_pb shtb vdd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ tied off, keeps the gated paths' output load
xsht_n sht shtb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit fanout into 11 fF
xsht_p sht shtb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges

* bottom plates straight to the virtual grounds, 11 fF a pin
xstrb_na strb p2 strbs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 18 fF with the inverter
xstrb_nb strbs straight vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same stack as the clock input
xstrb_pa strb p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xstrb_pb strb straight vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xstr_n str strb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit fanout into 12 fF
xstr_p str strb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges

* bottom plates crossed, 11 fF a pin
xcrsb_na crsb p2 crsbs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 18 fF with the inverter
xcrsb_nb crsbs cross vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same stack as the clock input
xcrsb_pa crsb p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xcrsb_pb crsb cross vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xcrs_n crs crsb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit fanout into 12 fF
xcrs_p crs crsb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges

.ends weight_driver
