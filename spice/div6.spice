.subckt div6 vdd vss ck rst out

* JOHNSON RING
* Each stage is a TSPC flip-flop with a reset NOR in its last stage, so rst holds every
* inverse node low with the clock stopped as well as running. That sets every count high,
* one of the ring's six legal states. The first stage takes count1' = !count3 & (count1 | !count2)
* in place of !count3, so the two illegal states 010 and 101 (count1 count2 count3) fall into
* the legal loop within two clocks (101 to 010 to 001). The legal states step as before.

* STAGE 1
* sample1 = !(feedback & (count1 | inverse2)), evaluated while ck is low. The three-high
* pull-up is widened so that it drives as the two-high pull-up of stages 2 and 3. With the
* added load the ring still divides a 2.75 GHz clock at the slow corner.
Xpull_feedback1 pull1 feedback vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; with the pass device, the same two-high stack as stages 2 and 3
Xpull_count1 pull_series1 count1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; twice the stage 2 PMOS, so the three-high path matches the two-high one
Xpull_inverse1 pull1 inverse2 pull_series1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; as Xpull_count1
Xpass1 sample1 ck pull1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; shared by both pull-up paths
Xsample_feedback1 sample1 feedback sample_foot1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; two high, so twice the single 0.5 um NMOS of stages 2 and 3
Xsample_count1 sample_foot1 count1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as Xsample_feedback1, either one alone completes the pull-down
Xsample_inverse1 sample_foot1 inverse2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as Xsample_feedback1
Xprecharge1 evaluate1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharges evaluate well inside the 333 ps low phase at 1.5 GHz
Xevaluate1 evaluate1 sample1 evaluate_foot1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair at twice the single NMOS
Xevaluate_clock1 evaluate_foot1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhold_pull1 hold_top1 evaluate1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; stacked with the reset PMOS, so twice the input stage's PMOS
Xreset_pull1 inverse1 rst hold_top1 vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xhold_clock1 inverse1 ck hold_foot1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair at twice the single NMOS
Xhold1 hold_foot1 evaluate1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xreset1 inverse1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; only holds the stage low, never races the clock
Xcount_n1 count1 inverse1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twice the other stages, because count1 also drives its own stage's input gate
Xcount_p1 count1 inverse1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Cw_count1 count1 vss 3f ; 15 um of Metal1 to the next stage and 5 um back to the first

* STAGE 2
Xpull2 pull2 count1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; two stacked PMOS at 1 um pull up about as fast as sg13g2_inv_1, 36 ps into 5 fF, tables/delay.csv
Xpass2 sample2 ck pull2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xsample2 sample2 count1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; near the 0.74 um NMOS of sg13g2_inv_1
Xprecharge2 evaluate2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xevaluate2 evaluate2 sample2 evaluate_foot2 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xevaluate_clock2 evaluate_foot2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhold_pull2 hold_top2 evaluate2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xreset_pull2 inverse2 rst hold_top2 vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xhold_clock2 inverse2 ck hold_foot2 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhold2 hold_foot2 evaluate2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xreset2 inverse2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xcount_n2 count2 inverse2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xcount_p2 count2 inverse2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_count2 count2 vss 2f
Cw_inverse2 inverse2 vss 2f ; 15 um of Metal1 back to the first stage

* STAGE 3
Xpull3 pull3 count2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpass3 sample3 ck pull3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xsample3 sample3 count2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xprecharge3 evaluate3 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xevaluate3 evaluate3 sample3 evaluate_foot3 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xevaluate_clock3 evaluate_foot3 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhold_pull3 hold_top3 evaluate3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xreset_pull3 feedback rst hold_top3 vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xhold_clock3 feedback ck hold_foot3 vss sg13_lv_nmos w=1u l=0.13u ng=1
Xhold3 hold_foot3 evaluate3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xreset3 feedback rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xcount_n3 count3 feedback vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xcount_p3 count3 feedback vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_count3 count3 vss 2f
Cw_feedback feedback vss 2f ; 15 um of Metal1 back to the first stage

* OUTPUT DRIVER
Xdrive_n out_b count3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, so count3 sees little more than the ring's own load
Xdrive_p out_b count3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xout_n out out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 15 fF of flip-flop pins and wire, near sg13g2_inv_2 at 20 fF, 55 ps, tables/delay.csv
Xout_p out out_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

.ends div6
