.subckt bias vdd vss en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf

* ENABLE
xenable_inv enb en vdd vss sg13g2_inv_1   ; drives two gates only

* RESISTOR STRING
* The top switch adds about 0.2 % to the string, which lowers every tap by about 1 mV per 0.6 V.
xstring_switch tap24 enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1   ; triode at |Vgs| 1.2, about 110 Ohm against 60 kOhm
xseg1 tap1 vss vss rppd w=1u l=9.46u b=0   ; 2.5 kOhm a segment, 20 uA in the string
xseg2 tap2 tap1 vss rppd w=1u l=9.46u b=0
xseg3 tap3 tap2 vss rppd w=1u l=9.46u b=0
xseg4 tap4 tap3 vss rppd w=1u l=9.46u b=0
xseg5 tap5 tap4 vss rppd w=1u l=9.46u b=0
xseg6 tap6 tap5 vss rppd w=1u l=9.46u b=0
xseg7 tap7 tap6 vss rppd w=1u l=9.46u b=0
xseg8 vl tap7 vss rppd w=1u l=9.46u b=0
xseg9 tap9 vl vss rppd w=1u l=9.46u b=0
xseg10 tap10 tap9 vss rppd w=1u l=9.46u b=0
xseg11 tap11 tap10 vss rppd w=1u l=9.46u b=0
xseg12 vmid tap11 vss rppd w=1u l=9.46u b=0
xseg13 tap13 vmid vss rppd w=1u l=9.46u b=0
xseg14 tap14 tap13 vss rppd w=1u l=9.46u b=0
xseg15 tap15 tap14 vss rppd w=1u l=9.46u b=0
xseg16 vh tap15 vss rppd w=1u l=9.46u b=0
xseg17 tap17 vh vss rppd w=1u l=9.46u b=0
xseg18 tap18 tap17 vss rppd w=1u l=9.46u b=0
xseg19 tap19 tap18 vss rppd w=1u l=9.46u b=0
xseg20 tap20 tap19 vss rppd w=1u l=9.46u b=0
xseg21 tap21 tap20 vss rppd w=1u l=9.46u b=0
xseg22 tap22 tap21 vss rppd w=1u l=9.46u b=0
xseg23 tap23 tap22 vss rppd w=1u l=9.46u b=0
xseg24 tap24 tap23 vss rppd w=1u l=9.46u b=0

* LOWER GATE BIASES
* vg1 and vg0 divide a copy of the reference current, so they keep the string's ratios (0.85 and
* 0.65 V at 1.2 V) at every corner and temperature.
xvgl_source vgl_cascode vbp vdd vdd sg13_lv_pmos w=54.4u l=0.5u ng=8 m=1   ; eight reference units, 100 uA, for a quarter of the divider's resistance
xvgl_cascode vg1 vbc vgl_cascode vdd sg13_lv_pmos w=38.4u l=0.2u ng=8 m=1   ; eight cascode units, saturated down to 1.14 V at vg1 0.80 V
xvgl_step vg1 vg0 vss rppd w=1u l=31u b=0 m=4   ; 2 kOhm, vg1 - vg0, four of the reference's width and type in parallel
xvgl_load vg0 vss vss rppd w=1u l=101.5u b=0 m=4   ; 6.5 kOhm

* FAST AND HOT PULL-DOWN
* At ff and 125 C the slices' steps sit high in the window and Kvco at VL falls to about 0.8 of
* that at VH. A lower vg1 and vg0 level it there, but at typical and 125 C or at ss and -40 C they
* move the least Kvco to the other end of the window, so the pull-down must act at ff and hot
* alone. An NMOS in weak inversion at VDD/4 outruns a fixed quarter unit only when its
* threshold is low, and the excess, mirrored, pulls the divider down (-54 mV on vg1 and
* -41 mV on vg0 at ff, 125 C, a few mV at typical, 125 C, none when cold).
xhot_sense hot_sense tap6 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; Vgs 0.3 V, gm/ID 18 and 0.9 uA/um at L 1.0, tables/gmid_nmos.csv
xhot_threshold hot_sense vbp vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1   ; a quarter unit, 3.1 uA
xhot_diode hot_sense hot_sense vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1   ; carries the excess only
xhot_mirror hot_fold hot_sense vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1   ; 1:1
xhot_fold hot_fold hot_fold vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; unit of the pull-down, L 1.0 for matching at a few uA
xvgl_pull vg1 hot_fold vss vss sg13_lv_nmos w=1.9u l=1u ng=1 m=4   ; 7.6 times the excess into 8.5 kOhm, the same drop as 1.9 times into 34 kOhm

* TOP GATE BIAS
* vg2 is vmid plus the Vgs of a long NMOS diode at about its zero-temperature-coefficient
* current, so it follows VDD/2 and the threshold but not temperature. The amplifier holds the
* diode's source at vmid through the PMOS source, which runs in triode at 1.14 V and has no
* cascode for that reason. The source is wide, so that in triode its gate stays high enough for
* the amplifier's input pair to keep its gain, and the loop error at ss and 1.14 V stays within
* 8 mV (13 to 19 mV at a quarter of the width). The source's gate is parked at vdd while en is
* low. The generator runs at four times the current it was drawn for, so that it charges vg2's
* hold within the Bias step at ss and 125 C and its amplifier's output slews back in time.
xvg2_source vg2_set vg2_gate vdd vdd sg13_lv_pmos w=3.4u l=0.5u ng=1 m=16   ; eight reference units, carries the diode's 25 uA in triode at 17 mV (ss, 1.14 V, -40 C) with its gate near 0.54 V
xvg2_diode vg2_set vg2_set vg2_foot vss sg13_lv_nmos w=2.4u l=3u ng=1 m=4   ; 2.8 uA/um with the source at 0.6 V, at about the zero-temperature-coefficient current (3.0 uA/um)
xvg2_sink vg2_foot amp_bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4   ; four of xamp_tail, 25 uA
xvg2_amp_in_foot vg2_amp_load vg2_foot vg2_amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=4   ; four of the reference amplifier's, same density
xvg2_amp_in_mid vg2_gate vmid vg2_amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=4   ; matched pair
xvg2_amp_load_diode vg2_amp_load vg2_amp_load vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=16   ; same density as xvg2_source, so the output rests at its gate voltage
xvg2_amp_load vg2_gate vg2_amp_load vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=16   ; matched load
xvg2_amp_tail vg2_amp_tail amp_bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4   ; 25 uA, four of xamp_tail
xvg2_miller vg2_gate vg2_set cap_cmim w=11.5u l=11.5u   ; 0.2 pF, the set node alone is a pure capacitance
xvg2_off vg2_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; minimum switch
xvg2_filter vg2_set vg2 vss rppd w=0.5u l=3.3u b=0   ; 1.7 kOhm into 8.5 pF, 11 MHz as 30 kOhm into the core's hold alone

* GATE BIAS HOLDS
* The varactors couple about 45 fF (top slice) and 15 fF (lower slices) from vtune onto each
* gate bus. On the core's 0.49 pF alone a vtune step moved vg2 by 8% of itself and relaxed over
* 10 to 30 ns, inside the loop's crossover and longer than the tuning benches wait. These holds
* are placed beside the core, at the end of the bias lines, so that a step moves each bus by
* about 1% of itself or less. vg2's sensitivity is about -110 MHz/V against a Kvco of 120 to
* 170 MHz/V, so its hold takes the most.
xvg2_hold vg2 vss cap_cmim w=25.8u l=25.8u m=8   ; 8 pF, with the core's 0.49 pF the top slice's 45 fF take 0.5% of a step
xvg1_hold vg1 vss cap_cmim w=25.8u l=25.8u m=1   ; 1 pF, 1.1% of a step, 13 ns behind 8.5 kOhm; 2 pF kept vg1 settling past 256 ns at ss, 125 C
xvg0_hold vg0 vss cap_cmim w=25.8u l=25.8u m=1   ; 1 pF, 0.9% of a step, 10 ns behind 6.5 kOhm
Cw_vg2_wire vg2 vss 20f   ; about 200 um of metal 2 from the bias block to the core
Cw_vg1_wire vg1 vss 20f   ; the same route
Cw_vg0_wire vg0 vss 20f   ; the same route

* REFERENCE CURRENT
* The amplifier forces vmid across xreference, so Iref = VDD / (2 Rref) = 12.5 uA.
xref_mirror ref_cascode vbp vdd vdd sg13_lv_pmos w=6.8u l=0.5u ng=1 m=1   ; gm/ID 11.4 at L 0.5, |Vds| 0.2, 1.85 uA/um, tables/gmid_pmos.csv
xref_cascode vr vbc ref_cascode vdd sg13_lv_pmos w=4.8u l=0.2u ng=1 m=1   ; gm/ID 13 at L 0.2, |Vds| 0.2, 2.66 uA/um, tables/gmid_pmos.csv
xreference vr vss vss rppd w=1u l=186.2u b=0   ; 48 kOhm less the share of the string switch, same width and type as the string
xvbp_cap vbp vdd cap_cmim w=25.8u l=25.8u   ; 1 pF, dominant pole of the reference loop and supply bypass of the mirror gates
Cw_vbp_wire vbp vss 10f   ; about 100 um of metal 2 along the mirror row

* AMPLIFIER
xamp_in_ref amp_load vr amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1   ; gm/ID 15 at L 1.0, 1.6 uA/um, long for offset, tables/gmid_nmos.csv
xamp_in_set vbp vmid amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1   ; matched pair
xamp_load_diode amp_load amp_load vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1   ; a quarter unit at a quarter of Iref, so it sits at the mirror gate voltage
xamp_load vbp amp_load vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1   ; matched load
xamp_tail amp_tail amp_bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; 6.25 uA at Vgs 0.45, L 1.0, 6.4 uA/um, tables/gmid_nmos.csv
xamp_bias_diode amp_bias amp_bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; 1:1 with the tail
xamp_bias_source amp_bias vbp vdd vdd sg13_lv_pmos w=3.4u l=0.5u ng=1 m=1   ; half a reference unit

* CASCODE BIAS
* The stack replicates a mirror device and a cascode at half a unit, with the mirror
* replica narrowed so that it drops about 0.25 V and keeps the mirrors saturated at 1.14 V.
xcascode_drop cascode_mid vbc vdd vdd sg13_lv_pmos w=0.9u l=1u ng=1 m=1   ; near triode, 6.75 uA/um at |Vgs| 0.8, L 1.0, tables/gmid_pmos.csv
xcascode_diode vbc vbc cascode_mid vdd sg13_lv_pmos w=2.4u l=0.2u ng=1 m=1   ; cascode current density, gm/ID 13 at L 0.2
xcascode_load vbc cascode_foot vss rppd w=0.5u l=131u b=0   ; 67 kOhm, about 6 uA at 0.42 V
xcascode_switch cascode_foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1   ; about 1 kOhm, negligible against 67 kOhm
Cw_vbc_wire vbc vss 8f   ; about 80 um of metal 2 along the cascode row

* TAIL REFERENCE
* The oscillator's tail has a loop of its own that forces the Vgs of a long NMOS diode, fed
* from Iref, across rppd. With the tail on VDD/R it went from 1.45 mA slow to 2.27 mA fast,
* and the tank amplitude and the varactors' smearing with it. The diode's Vgs rises at slow
* (ss, 125 C) and falls at fast (ff, -40 C), against the resistor, so the tail moves by about
* -7% slow and +11% fast. rhigh in place of rppd evens the two corners further but moves the
* tail by half over temperature at typical, so it was not taken.
* The pump mirrors this reference too. R1 is rppd, so Icp R1 follows the diode's Vgs alone,
* which rises at slow and hot, where Kvco is lowest, and does not move with VDD.
xtail_set_source tail_set_cascode vbp vdd vdd sg13_lv_pmos w=6.8u l=0.5u ng=1 m=1   ; one reference unit, 12.5 uA
xtail_set_cascode tail_set vbc tail_set_cascode vdd sg13_lv_pmos w=4.8u l=0.2u ng=1 m=1
xtail_set_diode tail_set tail_set vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1   ; 0.62 V at 12.5 uA, 0.68 V slow, 0.57 V fast
xtail_ref_mirror tail_ref_cascode vbt vdd vdd sg13_lv_pmos w=6.8u l=0.5u ng=1 m=1   ; as xref_mirror
xtail_ref_cascode vt vbc tail_ref_cascode vdd sg13_lv_pmos w=4.8u l=0.2u ng=1 m=1   ; as xref_cascode
xtail_reference vt vss vss rppd w=1u l=192u b=0   ; 49.6 kOhm, 12.5 uA at 0.62 V
xvbt_cap vbt vdd cap_cmim w=25.8u l=25.8u   ; 1 pF, as xvbp_cap
Cw_vbt_wire vbt vss 5f   ; about 50 um of metal 2 to the tail mirror
xtail_amp_in_ref tail_amp_load vt tail_amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1   ; as the reference amplifier
xtail_amp_in_set vbt tail_set tail_amp_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xtail_amp_load_diode tail_amp_load tail_amp_load vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1
xtail_amp_load vbt tail_amp_load vdd vdd sg13_lv_pmos w=1.7u l=0.5u ng=1 m=1
xtail_amp_tail tail_amp_tail amp_bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; biased from the reference loop, which also starts this one
xvbt_off vbt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; minimum switch

* OUTPUT MIRRORS
xtail_mirror tail_cascode vbt vdd vdd sg13_lv_pmos w=54.4u l=0.5u ng=8 m=1   ; 8 tail reference units, 100 uA
xtail_cascode ib_tail vbc tail_cascode vdd sg13_lv_pmos w=38.4u l=0.2u ng=8 m=1   ; 8 cascode units
xcp_mirror cp_cascode vbt vdd vdd sg13_lv_pmos w=11.12u l=0.5u ng=4 m=1   ; 4 fingers of 0.41 tail reference unit, 21.3 uA, the narrow fingers carry about 4% more than their width
xcp_cascode ib_cp vbc cp_cascode vdd sg13_lv_pmos w=7.84u l=0.2u ng=4 m=1   ; cascode fingers of the same share
xdiv1_mirror div1_cascode vbp vdd vdd sg13_lv_pmos w=54.4u l=0.5u ng=8 m=1   ; as xtail_mirror
xdiv1_cascode ib_div1 vbc div1_cascode vdd sg13_lv_pmos w=38.4u l=0.2u ng=8 m=1   ; as xtail_cascode
xdiv2_mirror div2_cascode vbp vdd vdd sg13_lv_pmos w=54.4u l=0.5u ng=8 m=1   ; as xtail_mirror
xdiv2_cascode ib_div2 vbc div2_cascode vdd sg13_lv_pmos w=38.4u l=0.2u ng=8 m=1   ; as xtail_cascode
xobuf_mirror obuf_cascode vbp vdd vdd sg13_lv_pmos w=54.4u l=0.5u ng=8 m=1   ; as xtail_mirror
xobuf_cascode ib_obuf vbc obuf_cascode vdd sg13_lv_pmos w=38.4u l=0.2u ng=8 m=1   ; as xtail_cascode

* START-UP
* With no current anywhere the loop can rest with vbp at vdd. Until the sense copy
* outruns the 1.5 uA pull-down, kick pulls vbp low, then it is released.
xsense_source sense vbp vdd vdd sg13_lv_pmos w=3.4u l=0.5u ng=1 m=1   ; 6.25 uA when running
xsense_pulldown sense vdd vss vss sg13_lv_nmos w=0.15u l=15u ng=1 m=1   ; about 1.5 uA at Vgs 1.2
xstart_gate kick sense enb vdd vss sg13g2_nor2_1   ; kick low whenever en is low
xstart vbp kick vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1   ; about 18 uA, slow enough on vbp for the sense to release it before the currents overshoot

* DISABLE
xvbp_off vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; minimum switch, carries no current when settled
xvbc_off vbc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; minimum switch
.ends bias
