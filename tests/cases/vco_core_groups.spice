* vco_core with one device of every group, numbered as an extraction numbers them
.subckt vco_core vdd vss tp tn vtune b0 b1 b2 b3 b4 ib vg0 vg1 vg2 en
X0 tail tn tp vss sg13_lv_nmos w=30u l=0.13u ng=12
X1 tn tp tail vss sg13_lv_nmos w=30u l=0.13u ng=12
X2 tail tail_gate vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=18
X3 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
X4 vtune gate0_p vtune vss sg13_lv_nmos w=3u l=0.5u ng=2 rfmode=1
X5 gate0_p vg0 vss rppd w=0.5u l=29u
X6 tp gate0_p cap_cmim w=4.89u l=4.89u
X7 bit0_p b0 bit0_n vss sg13_lv_nmos w=4u l=0.13u ng=2
X8 tp tn cap_cmim w=9.49u l=9.49u
X9 vg0 vss cap_cmim w=18u l=18u
C0 tp vss 3.2f
.ends vco_core
