.subckt div2 vdd vss ckp ckn qp qn ib

* CLOCK BIAS
* The clock pairs have no tail device. Their gates rest at the diode's voltage, so a latch
* draws a mirror of ib at rest and more with the clock's swing. The tail was dropped because
* it squeezed the three-high stack at 1.14 V and the second stage fell out of lock fast and hot.
Xdiode ib ib vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 100 uA, gm/ID 9.6 at L 0.13, Vds 0.6, tables/gmid_nmos.csv
Xbias_p clock_p ib vss rppd w=0.5u l=19u ; 10 kOhm, corner far below the clock at 100 MHz
Xbias_n clock_n ib vss rppd w=0.5u l=19u
Xbias_hold ib vss cap_cmim w=8u l=8u ; 96 fF keeps the clock's second harmonic off the diode

* CLOCK COUPLING
Xcouple_p ckp clock_p cap_cmim w=10u l=10u ; 150 fF, about 6x the clock gates, so the pair keeps 80% of the swing
Xcouple_n ckn clock_n cap_cmim w=10u l=10u
Cw_clock_p clock_p vss 2f ; 20 um of Metal2 to four clock gates
Cw_clock_n clock_n vss 2f

* MASTER LATCH
Xload_master_p vdd master_p vss rppd w=1u l=4.4u ; 1.2 kOhm for 0.6 V of swing, because 0.8 kOhm left the second stage stuck at the slow corner
Xload_master_n vdd master_n vss rppd w=1u l=4.4u
Xclock_master_track track_master clock_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; x2 of the diode at rest, and about 0.6 mA at the clock's peak, gm/ID 5.7 at L 0.13, tables/gmid_nmos.csv
Xclock_master_hold hold_master clock_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xsense_master_p master_n qn track_master vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 0.3 mA each when balanced, gm/ID 7.7 at L 0.13, Vds 0.4, tables/gmid_nmos.csv
Xsense_master_n master_p qp track_master vss sg13_lv_nmos w=8u l=0.13u ng=4
Xhold_master_p master_n master_p hold_master vss sg13_lv_nmos w=8u l=0.13u ng=4 ; same as the sense pair so the loop gain of the hold state exceeds 1
Xhold_master_n master_p master_n hold_master vss sg13_lv_nmos w=8u l=0.13u ng=4
Cw_master_p master_p vss 2f ; 20 um of Metal2 to the slave
Cw_master_n master_n vss 2f

* SLAVE LATCH
Xload_slave_p vdd qp vss rppd w=1u l=4.4u
Xload_slave_n vdd qn vss rppd w=1u l=4.4u
Xclock_slave_track track_slave clock_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xclock_slave_hold hold_slave clock_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xsense_slave_p qn master_p track_slave vss sg13_lv_nmos w=8u l=0.13u ng=4
Xsense_slave_n qp master_n track_slave vss sg13_lv_nmos w=8u l=0.13u ng=4
Xhold_slave_p qn qp hold_slave vss sg13_lv_nmos w=8u l=0.13u ng=4
Xhold_slave_n qp qn hold_slave vss sg13_lv_nmos w=8u l=0.13u ng=4
Cw_output_p qp vss 3f ; 30 um of Metal2 back to the master and out
Cw_output_n qn vss 3f

.ends div2
