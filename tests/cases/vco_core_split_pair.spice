* vco_core with the pair split into units, drain and source swapped on one, as an extraction gives it
.subckt vco_core vdd vss tp tn vtune b0 b1 b2 b3 b4 ib vg0 vg1 vg2 en
X0 tp tn tail vss sg13_lv_nmos w=15u l=0.13u ng=6
X1 tail tp tn vss sg13_lv_nmos w=15u l=0.13u ng=6
X2 tn tp tail vss sg13_lv_nmos w=15u l=0.13u ng=6
X3 tail tn tp vss sg13_lv_nmos w=15u l=0.13u ng=6
X4 vtune gate0_p vtune vss sg13_lv_nmos w=3u l=0.5u ng=2
X5 bit0_p b0 bit0_n vss sg13_lv_nmos w=4u l=0.13u ng=2
C0 tp vss 3.2f
.ends vco_core
