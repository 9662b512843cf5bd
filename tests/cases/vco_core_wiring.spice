* vco_core with the C lines of an extraction, in the forms Magic and ngspice write
.subckt obuf vdd vss inp inn outp outn ib
C0 inp vss 99f
.ends obuf
.subckt vco_core vdd vss tp tn vtune b0 b1 b2 b3 b4 ib vg0 vg1 vg2 en
X0 tp tn tail vss sg13_lv_nmos w=15u l=0.13u ng=6
Cw0 tp vss 2.0e-14
Cw1 tn vss 21f
Cw2 tn tp 4.5fF
C3 tail tp 900a
C4 tail tn 0.001p
Cw5 vtune vss 1.5e-14
.ends vco_core
