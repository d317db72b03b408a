* two-phase non-overlapping clock generator
.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* clock input
xin_n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 7 fF on the clk pin
xin_p ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS, switches mid-rail
xck_n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one NAND input
xck_p ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* phase 1 gate, low while p1 is active
xg1_na g1 ck g1s vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, pulls down as fast as one PMOS pulls up
xg1_nb g1s f2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, pulls down as fast as one PMOS pulls up
xg1_pa g1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xg1_pb g1 f2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xa1_n a1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ splits the complement, one light load
xa1_p a1 g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* p1 and p1b buffers, 2 pF each
xp1s1_n p1s1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp1s1_p p1s1 g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp1s2_n p1s2 p1s1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp1s2_p p1s2 p1s1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp1_n p1 p1s2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp1_p p1 p1s2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp1bs1_n p1bs1 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp1bs1_p p1bs1 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp1bs2_n p1bs2 p1bs1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp1bs2_p p1bs2 p1bs1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp1b_n p1b p1bs2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp1b_p p1b p1bs2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges

* Weak cross-coupled pair that pulls the complementary edges together
xp1x_na p1bs1 p1s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp1x_pa p1bs1 p1s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xp1x_nb p1s1 p1bs1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp1x_pb p1s1 p1bs1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* p1d delay
xe1a_n e1a g1 vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 $ long channel sets p1d 0.6 to 0.95 ns after p1
xe1a_p e1a g1 vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 $ twice the NMOS for equal edges
xe1b_n e1b e1a vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 $ long channel sets p1d 0.6 to 0.95 ns after p1
xe1b_p e1b e1a vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 $ twice the NMOS for equal edges
xe1c_n e1c e1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ splits the complement, one light load
xe1c_p e1c e1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* p1d and p1db buffers, 2 pF each
xp1ds1_n p1ds1 e1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp1ds1_p p1ds1 e1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp1ds2_n p1ds2 p1ds1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp1ds2_p p1ds2 p1ds1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp1d_n p1d p1ds2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp1d_p p1d p1ds2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp1dbs1_n p1dbs1 e1c vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp1dbs1_p p1dbs1 e1c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp1dbs2_n p1dbs2 p1dbs1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp1dbs2_p p1dbs2 p1dbs1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp1db_n p1db p1dbs2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp1db_p p1db p1dbs2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp1dx_na p1dbs1 p1ds1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp1dx_pa p1dbs1 p1ds1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xp1dx_nb p1ds1 p1dbs1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp1dx_pb p1ds1 p1dbs1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* Phase 2 may start only once p1d itself has fallen, sensed at the loaded pin.
* The delay comes from weak inverters into MIM loads. Long-channel inverters loading
* each other coupled their input edge through the gate-drain charge and took their
* outputs 0.39 V above VDD and 0.22 V below ground.
xf1a_n f1a p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the output pin
xf1a_p f1a p1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xf1b_n f1b f1a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak drive into the MIM load sets the gap
xf1b_p f1b f1a vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ twice the NMOS for equal edges
xf1bc f1b vss cap_cmim w=5.5u l=5.5u $ about 47 fF, keeps the coupled input edge within 0.1 V of the rails
xf1c_n f1c f1b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak drive into the MIM load sets the gap
xf1c_p f1c f1b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ twice the NMOS for equal edges
xf1cc f1c vss cap_cmim w=5.5u l=5.5u $ about 47 fF, keeps the coupled input edge within 0.1 V of the rails

* Two plain inverters restore the slow edge before the NAND, whose Miller charge
* otherwise pulled f1 below ground.
xf1d_n f1d f1c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the slow node
xf1d_p f1d f1c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xf1_n f1 f1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one NAND input, about 8 fF
xf1_p f1 f1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* phase 2 gate, low while p2 is active
xg2_na g2 ckb g2s vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, pulls down as fast as one PMOS pulls up
xg2_nb g2s f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked, pulls down as fast as one PMOS pulls up
xg2_pa g2 ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xg2_pb g2 f1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches the NMOS stack
xa2_n a2 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ splits the complement, one light load
xa2_p a2 g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* p2 and p2b buffers, 2 pF each
xp2s1_n p2s1 g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp2s1_p p2s1 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp2s2_n p2s2 p2s1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp2s2_p p2s2 p2s1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp2_n p2 p2s2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp2_p p2 p2s2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp2bs1_n p2bs1 a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp2bs1_p p2bs1 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp2bs2_n p2bs2 p2bs1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp2bs2_p p2bs2 p2bs1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp2b_n p2b p2bs2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp2b_p p2b p2bs2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp2x_na p2bs1 p2s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp2x_pa p2bs1 p2s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xp2x_nb p2s1 p2bs1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp2x_pb p2s1 p2bs1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* p2d delay
xe2a_n e2a g2 vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 $ long channel sets p1d 0.6 to 0.95 ns after p1
xe2a_p e2a g2 vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 $ twice the NMOS for equal edges
xe2b_n e2b e2a vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 $ long channel sets p1d 0.6 to 0.95 ns after p1
xe2b_p e2b e2a vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 $ twice the NMOS for equal edges
xe2c_n e2c e2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ splits the complement, one light load
xe2c_p e2c e2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* p2d and p2db buffers, 2 pF each
xp2ds1_n p2ds1 e2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp2ds1_p p2ds1 e2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp2ds2_n p2ds2 p2ds1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp2ds2_p p2ds2 p2ds1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp2d_n p2d p2ds2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp2d_p p2d p2ds2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp2dbs1_n p2dbs1 e2c vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout 5 into the middle stage
xp2dbs1_p p2dbs1 e2c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS for equal edges
xp2dbs2_n p2dbs2 p2dbs1 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ fanout 4 into the output stage
xp2dbs2_p p2dbs2 p2dbs1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ twice the NMOS for equal edges
xp2db_n p2db p2dbs2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ 200 to 230 ps edges into 2 pF at slow and hot_low
xp2db_p p2db p2dbs2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 $ twice the NMOS for equal edges
xp2dx_na p2dbs1 p2ds1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp2dx_pa p2dbs1 p2ds1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xp2dx_nb p2ds1 p2dbs1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ a quarter of the first stage, aligns the complement within 60 ps
xp2dx_pb p2ds1 p2dbs1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

* p2d sense
xf2a_n f2a p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the output pin
xf2a_p f2a p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xf2b_n f2b f2a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak drive into the MIM load sets the gap
xf2b_p f2b f2a vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ twice the NMOS for equal edges
xf2bc f2b vss cap_cmim w=5.5u l=5.5u $ about 47 fF, keeps the coupled input edge within 0.1 V of the rails
xf2c_n f2c f2b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak drive into the MIM load sets the gap
xf2c_p f2c f2b vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 $ twice the NMOS for equal edges
xf2cc f2c vss cap_cmim w=5.5u l=5.5u $ about 47 fF, keeps the coupled input edge within 0.1 V of the rails

* Two plain inverters restore the slow edge before the NAND, whose Miller charge
* otherwise pulled f2 below ground.
xf2d_n f2d f2c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the slow node
xf2d_p f2d f2c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges
xf2_n f2 f2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one NAND input, about 8 fF
xf2_p f2 f2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for equal edges

.ends clockgen
