* switch pair for the finger-merge tests
.subckt pair a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=6u l=0.13u ng=3
xp a onb b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends pair
