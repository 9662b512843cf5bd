.subckt refbuf vdd vss in out

* The first stage stays small so the 50 Ohm source sees about 5 fF and its 200 ps edge is
* not slowed further. Both stages switch near VDD/2, so the duty cycle moves by under 5 ps.
Xfirst mid in vdd vss sg13g2_inv_2 ; 26 ps at 5 fF, tables/delay.csv
Xsecond out mid vdd vss sg13g2_inv_4 ; 41 ps at 20 fF, tables/delay.csv, 76 ps rise into the 30 fF ref wire and its loads
Cw_mid_wire mid vss 1f ; 5 um of Metal1 between the two cells

.ends refbuf
