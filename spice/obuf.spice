.subckt obuf vdd vss inp inn outp outn ib

* TAIL BIAS
Xdiode ib ib vss vss sg13_lv_nmos w=10u l=0.3u ng=4 m=1 ; 10 uA/um, gm/ID 10.9 at L 0.3, Vds 0.4, tables/gmid_nmos.csv
Xtail_first tail_first ib vss vss sg13_lv_nmos w=10u l=0.3u ng=4 m=12 ; x12, 1.0 mA, gm/ID 11.2 at L 0.3, Vds 0.2, tables/gmid_nmos.csv
Xtail_second tail_second ib vss vss sg13_lv_nmos w=10u l=0.3u ng=4 m=30 ; x30, 2.7 mA, same density as the first tail

* INPUT COUPLING
Xcouple_p inp gate_p cap_cmim w=10u l=10u ; 150 fF, 6x the first pair's gates
Xcouple_n inn gate_n cap_cmim w=10u l=10u
Xbias_p gate_p gate_cm vss rppd w=0.5u l=19u ; 10 kOhm, corner at 100 MHz
Xbias_n gate_n gate_cm vss rppd w=0.5u l=19u
Xcm_top vdd gate_cm vss rppd w=0.5u l=8u ; divider to 0.78 VDD, because at 0.7 VDD the first tail fell to 0.11 V at the slow corner
Xcm_bottom gate_cm vss vss rppd w=0.5u l=30u
Xcm_hold gate_cm vss cap_cmim w=8u l=8u ; 96 fF
Cw_gate_p gate_p vss 1f ; 10 um of Metal2
Cw_gate_n gate_n vss 1f

* FIRST STAGE
Xload_first_p vdd middle_p vss rppd w=1u l=1.7u ; 0.5 kOhm, 0.5 V swing into the second pair
Xload_first_n vdd middle_n vss rppd w=1u l=1.7u
Xpair_first_p middle_n gate_p tail_first vss sg13_lv_nmos w=12u l=0.13u ng=8 ; 42 uA/um balanced, gm/ID 7.7 at L 0.13, Vds 0.4, tables/gmid_nmos.csv
Xpair_first_n middle_p gate_n tail_first vss sg13_lv_nmos w=12u l=0.13u ng=8
Cw_middle_p middle_p vss 3f ; 30 um of Metal2 to the second pair
Cw_middle_n middle_n vss 3f

* SECOND STAGE
* The 0.3 kOhm load puts the output pole near 4.4 GHz with 120 fF. For a fixed current a
* larger load still gives more fundamental at 6.15 GHz, up to the limit of 1/(2 pi f C).
Xload_second_p vdd outp vss rppd w=4u l=4.4u ; 0.3 kOhm
Xload_second_n vdd outn vss rppd w=4u l=4.4u
Xpair_second_p outn middle_p tail_second vss sg13_lv_nmos w=30u l=0.13u ng=12 ; 45 uA/um balanced, gm/ID 7.2 at L 0.13, Vds 0.4, tables/gmid_nmos.csv
Xpair_second_n outp middle_n tail_second vss sg13_lv_nmos w=30u l=0.13u ng=12
Cw_output_p outp vss 5f ; 50 um of Metal3 towards the clock outputs
Cw_output_n outn vss 5f

.ends obuf
