.subckt window vdd vss sense vl vh hi lo

* BIAS REFERENCE
* A beta multiplier sets about 1.3 uA from the 64 mV that the 4:1 NMOS pair leaves across the
* rppd, so the comparators need no pin from bias and the current barely moves with VDD.
XNbias_diode nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 0.64 uA/um, gm/ID 21 at L 1, tables/gmid_nmos.csv
XNbias_wide pbias nbias rsource vss sg13_lv_nmos w=8u l=1u ng=4 ; four times the diode, gm/ID 27 at L 1
XRbias rsource vss vss rppd w=0.5u l=25u b=3 ; 52 kOhm, 204 squares of rppd
XPbias_mirror nbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; gm/ID 14 at L 1, tables/gmid_pmos.csv
XPbias_diode pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Cw_nbias_wire nbias vss 4f ; 20 um of Metal1 to both tails
Cw_pbias_wire pbias vss 4f

* START-UP
* The long PMOS keeps about 0.3 uA flowing, because the multiplier also rests at zero current
* and the kick device is the only way out of that state.
XPstart_pull start vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XNstart_sense start nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
XNstart_kick pbias start nbias vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* HIGH COMPARATOR
* vh sits near 0.8 V, where an NMOS pair keeps its tail in saturation down to 1.14 V.
* The cross-coupled loads are 1.3 times the diodes, which gives about 10 mV of hysteresis.
XNhi_tail hi_tail nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 2.9 uA, gm/ID 19 at L 1, tables/gmid_nmos.csv
XNhi_sense hi_a sense hi_tail vss sg13_lv_nmos w=4u l=1u ng=2 ; 0.36 uA/um, gm/ID 24 at L 1, tables/gmid_nmos.csv
XNhi_ref hi_b vh hi_tail vss sg13_lv_nmos w=4u l=1u ng=2
XPhi_diode_a hi_a hi_a vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 0.16 uA/um, gm/ID 21 at L 1, tables/gmid_pmos.csv
XPhi_diode_b hi_b hi_b vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XPhi_cross_a hi_a hi_b vdd vdd sg13_lv_pmos w=5.2u l=1u ng=2
XPhi_cross_b hi_b hi_a vdd vdd sg13_lv_pmos w=5.2u l=1u ng=2
XPhi_mirror_a hi_m hi_a vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; copies the diode current 1:1
XNhi_mirror_diode hi_m hi_m vss vss sg13_lv_nmos w=2u l=1u ng=1
XNhi_mirror_out hi_pre hi_m vss vss sg13_lv_nmos w=2u l=1u ng=1
XPhi_mirror_b hi_pre hi_b vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xhi_out hi hi_pre vdd vss sg13g2_inv_1 ; 46 ps into 10 fF, tables/delay.csv
Cw_hi_pre_wire hi_pre vss 1f ; 5 um of Metal1

* LOW COMPARATOR
* vl sits near 0.4 V, too low for an NMOS pair and its tail, so this side uses a PMOS pair.
* The NMOS loads are long and narrow, so their Vgs is 0.29 V at typical and 0.22 V at the fast
* hot corner. Loads of 2 um by 1 um sat at 0.15 V there and lost most of the hysteresis.
XPlo_tail lo_tail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 2.4 uA, gm/ID 14 at L 1, tables/gmid_pmos.csv
XPlo_sense lo_c sense lo_tail vdd sg13_lv_pmos w=8u l=1u ng=4 ; 0.15 uA/um, gm/ID 21 at L 1, tables/gmid_pmos.csv
XPlo_ref lo_d vl lo_tail vdd sg13_lv_pmos w=8u l=1u ng=4
XNlo_diode_c lo_c lo_c vss vss sg13_lv_nmos w=1u l=2u ng=1 ; about 0.6 uA/um at twice the table's longest L
XNlo_diode_d lo_d lo_d vss vss sg13_lv_nmos w=1u l=2u ng=1
XNlo_cross_c lo_c lo_d vss vss sg13_lv_nmos w=1.24u l=2u ng=1
XNlo_cross_d lo_d lo_c vss vss sg13_lv_nmos w=1.24u l=2u ng=1
XNlo_mirror_c lo_pre lo_c vss vss sg13_lv_nmos w=1u l=2u ng=1 ; copies the diode current 1:1
XNlo_mirror_d lo_m lo_d vss vss sg13_lv_nmos w=1u l=2u ng=1
XPlo_mirror_diode lo_m lo_m vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XPlo_mirror_out lo_pre lo_m vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xlo_out lo lo_pre vdd vss sg13g2_inv_1
Cw_lo_pre_wire lo_pre vss 1f

.ends window
