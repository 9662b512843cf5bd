.include vco_stress_buffer.spice

.subckt vco_core vdd vss tp tn vtune b0 b1 b2 b3 b4 ib vg0 vg1 vg2 en
Xpair_p tp tn tail vss sg13_lv_nmos w=8u l=0.13u ng=4
Xpair_n tn tp tail vss sg13_lv_nmos
+ w=8u l=0.13u ng=4
* Xspare tp vdd tail vss sg13_lv_nmos w=1u l=0.13u ng=1
Xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xtail tail ib vss vss SG13_LV_NMOS w=36u l=0.5u ng=18 ; x18 of the diode
Xclamp tp en vdd vss sg13_hv_nmos w=1u l=0.45u ng=1
Xvaractor_p tp vtune vg0 varactor
Xvaractor_n tn vtune vg0 varactor
Ctank tp tn 50f
.ends vco_core

.subckt varactor tank vtune vg
Xslice vtune gate vtune vtune sg13_lv_nmos w=2u l=0.5u ng=1 rfmode=1
Xcouple tank gate cap_cmim w=5u l=5u
Xgate_bias gate vg vtune rppd w=0.5u l=20u
.ends varactor
