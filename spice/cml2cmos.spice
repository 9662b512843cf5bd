.subckt cml2cmos vdd vss inp inn out

* INPUT COUPLING
Xcouple_p inp gate_p cap_cmim w=8u l=8u ; 96 fF, 20x the inverter's gates
Xcouple_n inn gate_n cap_cmim w=8u l=8u
Xfeedback_p gate_p first_p vss rppd w=0.5u l=58u ; 30 kOhm, seen as 5 kOhm through the inverter's gain, so the coupling corner sits at 330 MHz
Xfeedback_n gate_n first_n vss rppd w=0.5u l=58u
Cw_gate_p gate_p vss 1f ; 10 um of Metal1 to the inverter
Cw_gate_n gate_n vss 1f

* SELF-BIASED INVERTERS
Xfirst_p_n first_p gate_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 24 uA at the 0.62 V trip point, gm/ID 9.6 at L 0.13, Vds 0.6, tables/gmid_nmos.csv
Xfirst_p_p first_p gate_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; twice the NMOS puts the trip point near VDD/2
Xfirst_n_n first_n gate_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xfirst_n_p first_n gate_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* SECOND INVERTERS
Xsecond_p_n second_p first_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the first, so it switches at the first's bias point and the duty stays near 50%
Xsecond_p_p second_p first_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xsecond_n_n second_n first_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xsecond_n_p second_n first_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* CROSS-COUPLED KEEPER
Xkeep_p_n second_p second_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; a third of the second inverter, pulls the two phases into step without slowing them
Xkeep_p_p second_p second_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xkeep_n_n second_n second_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xkeep_n_p second_n second_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Cw_second_p second_p vss 1f ; 10 um across to the other phase
Cw_second_n second_n vss 1f

* OUTPUT DRIVER
Xdrive_n out second_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; about sg13g2_inv_2 for the TSPC clock and wire, 38 ps into 10 fF, tables/delay.csv
Xdrive_p out second_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xdummy_n dummy second_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; loads second_p like second_n
Xdummy_p dummy second_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

.ends cml2cmos
