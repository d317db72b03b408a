* reset buffer for the integrator reset switches
.subckt resetbuf rst_n rst rstb vdd vss
* first stage small, it loads the pin beside the sequencer's bridge
xn1 rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* drives six reset gates on rstb, about 60 fF
xn2 rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends resetbuf
