.subckt pfd vdd vss ref fb en up upb dn dnb

* FLIP-FLOPS
* D is tied straight to vdd, because inside the block the gate oxide sees only the core supply
* and a tie cell would add nothing but area.
Xref_flop up_q up_qn ref vdd reset_b vdd vss sg13g2_dfrbp_1 ; CLK_to_Q 200 ps at 5 fF, tables/delay.csv
Xfb_flop dn_q dn_qn fb vdd reset_b vdd vss sg13g2_dfrbp_1

* RESET PATH
Xboth both up_q dn_q vdd vss sg13g2_and2_1 ; A_to_X 81 ps at 5 fF, tables/delay.csv
Xreset_delay both_late both vdd vss sg13g2_buf_1 ; A_to_X 61 ps at 5 fF, tables/delay.csv, sets the lock overlap to 0.5 ns
Xen_inv en_b en vdd vss sg13g2_inv_1
Xreset reset_b both_late en_b vdd vss sg13g2_nor2_1 ; drives both RESET_B pins, 5 fF
Cw_reset_wire reset_b vss 2f ; 10 um of Metal1 to both flip-flops at 0.2 fF/um
Cw_both_wire both vss 1f ; 5 um of Metal1

* OUTPUT ALIGNMENT
* The flop's Q comes one inverter after its Q_N, so the Q_N branch passes an always-on
* transmission gate of about that delay before its inverter. PMOS twice the NMOS width makes
* the gate's rise and fall match. up and upb then cross within 14 ps at typical and 18 ps at slow.
XNup_pass up_pass vdd up_qn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ; the kit flop's own 0.42 um, about 20 ps into an inv_2
XPup_pass up_pass vss up_qn vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; twice the NMOS for equal edges
XNdn_pass dn_pass vdd dn_qn vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XPdn_pass dn_pass vss dn_qn vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* PUMP DRIVERS
Xup up up_pass vdd vss sg13g2_inv_2 ; 36 ps, 43 ps slew at 10 fF of pump gate, tables/delay.csv
Xupb upb up_q vdd vss sg13g2_inv_2
Xdn dn dn_pass vdd vss sg13g2_inv_2
Xdnb dnb dn_q vdd vss sg13g2_inv_2

.ends pfd
