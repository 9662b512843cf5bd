.subckt pwin vdd vss ref fb pe_flag

* REFERENCE SIDE
* Each delay stage is an inverter into an rppd and cap_cmim, squared up by a second inverter.
* Kit delay cells (two sd3) spread the flag threshold from 0.45 to 0.88 ns over the corners.
* The RC stages follow the resistor and capacitor corners instead and give 0.47 to 0.79 ns.
Xref_drive1 ref_drive1 ref vdd vss sg13g2_inv_1 ; 32 ps into 5 fF, tables/delay.csv
XRref_delay1 ref_drive1 ref_rc1 vss rppd w=0.5u l=22u b=0 ; 11 kOhm, with the cap 0.33 ns a stage (measured)
XCref_delay1 ref_rc1 vss cap_cmim w=3.6u l=3.6u ; 19 fF
Xref_sharp1 ref_mid ref_rc1 vdd vss sg13g2_inv_1
Xref_drive2 ref_drive2 ref_mid vdd vss sg13g2_inv_1
XRref_delay2 ref_drive2 ref_rc2 vss rppd w=0.5u l=22u b=0
XCref_delay2 ref_rc2 vss cap_cmim w=3.6u l=3.6u
Xref_sharp2 ref_late ref_rc2 vdd vss sg13g2_inv_1
Xref_flop fb_early ref_late fb vdd vdd vss sg13g2_dfrbpq_1 ; samples fb about 0.65 ns after ref
Cw_ref_mid_wire ref_mid vss 1f ; 5 um of Metal1
Cw_ref_late_wire ref_late vss 1f

* FEEDBACK SIDE
Xfb_drive1 fb_drive1 fb vdd vss sg13g2_inv_1
XRfb_delay1 fb_drive1 fb_rc1 vss rppd w=0.5u l=22u b=0
XCfb_delay1 fb_rc1 vss cap_cmim w=3.6u l=3.6u
Xfb_sharp1 fb_mid fb_rc1 vdd vss sg13g2_inv_1
Xfb_drive2 fb_drive2 fb_mid vdd vss sg13g2_inv_1
XRfb_delay2 fb_drive2 fb_rc2 vss rppd w=0.5u l=22u b=0
XCfb_delay2 fb_rc2 vss cap_cmim w=3.6u l=3.6u
Xfb_sharp2 fb_late fb_rc2 vdd vss sg13g2_inv_1
Xfb_flop ref_early fb_late ref vdd vdd vss sg13g2_dfrbpq_1
Cw_fb_mid_wire fb_mid vss 1f
Cw_fb_late_wire fb_late vss 1f

* FLAG
Xflag pe_flag fb_early ref_early vdd vss sg13g2_nand2_1 ; 77 ps, 112 ps fall into 20 fF, tables/delay.csv

.ends pwin
