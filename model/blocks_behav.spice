.func logic_level(v, threshold) {0.5 * (1 + tanh((v - threshold) / 0.02))}

* REFERENCE BUFFER
.subckt refbuf_behav vdd vss in out edge=20p
Bdrive drive vss V = V(vdd, vss) * logic_level(V(in, vss), V(vdd, vss) / 2)
Rdrive drive out 100
Cedge out vss {edge / 100}
.ends refbuf_behav

* PHASE-FREQUENCY DETECTOR
* The reset path is one and2 delay, so up and dn overlap by about reset_delay plus the
* flop's reset time in lock.
.subckt pfd_behav vdd vss ref fb en up upb dn dnb reset_delay=0.35n flop_delay=80p
Asense [ref fb en] [dref dfb den] pfd_sense
Ahigh one pfd_one
Aup one dref NULL reset dup dupb pfd_flop
Adn one dfb NULL reset ddn ddnb pfd_flop
Aboth [dup ddn] both pfd_reset_and
Aidle den idle pfd_inverter
Areset [both idle] reset pfd_or
Adrive [dup dupb ddn ddnb] [up upb dn dnb] pfd_drive
.model pfd_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ ic=0 rise_delay=1p fall_delay=1p)
.model pfd_reset_and d_and(rise_delay={reset_delay} fall_delay={reset_delay})
.model pfd_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p)
.ends pfd_behav

* CHARGE PUMP
* Pump current follows the bias current at ib, so a transistor bias block still sets it.
* Trim (trim1 trim0) gives 310, 340, 370 and 400 uA of 62 + 6 trim0 + 12 trim1 fingers,
* with icp the untrimmed current (trim1 alone). icp and icp * (1 + mismatch) are the charge
* delivered per second of phase error on either side, and overlap (a share of icp, out while up
* and dn are both on) sets the net charge of the overlap apart from them. A pulse longer than
* knee delivers 1 + late_up (late_dn) of that for the rest of its width.
.subckt cp_behav vdd vss up upb dn dnb out ib trim0 trim1 en icp=370u mismatch=0 overlap=0 knee=1
+ late_up=0 late_dn=0 compliance=0.1
Vsense ib ib_diode 0
Rdiode ib_diode vss 24k
Bpump vss out I = icp * (i(Vsense) / 25u) * (62 + 12 * logic_level(V(trim1, vss), V(vdd, vss) / 2)
+ + 6 * logic_level(V(trim0, vss), V(vdd, vss) / 2)) / 74 * logic_level(V(en, vss), V(vdd, vss) / 2)
+ * (logic_level(V(up, vss), V(vdd, vss) / 2) * (1 + late_up * V(up_long, vss)) * tanh(max(V(vdd, out), 0) / compliance)
+ - (1 + mismatch) * logic_level(V(dn, vss), V(vdd, vss) / 2) * (1 + late_dn * V(dn_long, vss))
+ * tanh(max(V(out, vss), 0) / compliance)
+ + overlap * logic_level(V(up, vss), V(vdd, vss) / 2) * logic_level(V(dn, vss), V(vdd, vss) / 2))
Asense [up dn] [dup ddn] cp_sense
Aup_late dup dup_late cp_knee
Adn_late ddn ddn_late cp_knee
Aup_long [dup dup_late] dup_long cp_and
Adn_long [ddn ddn_late] ddn_long cp_and
Adrive [dup_long ddn_long] [up_long dn_long] cp_drive
.model cp_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay=1p fall_delay=1p)
.model cp_knee d_buffer(rise_delay={knee} fall_delay={knee})
.model cp_and d_and(rise_delay=1p fall_delay=1p)
.model cp_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends cp_behav

* LOOP FILTER
.subckt lpf_behav vdd vss in c1 preset r_zero=6.8k c_integral=40p c_pole=1.5p r_switch=500
Rzero in c1 {r_zero}
Cintegral c1 vss {c_integral}
Cpole in vss {c_pole}
Bpreset_in in vss I = (V(in, vss) - V(vdd, vss) / 2) / {r_switch} * logic_level(V(preset, vss), V(vdd, vss) / 2)
Bpreset_c1 c1 vss I = (V(c1, vss) - V(vdd, vss) / 2) / {r_switch} * logic_level(V(preset, vss), V(vdd, vss) / 2)
.ends lpf_behav

* SAMPLE AND HOLD
* The sampling pulse is the low phase of ref gated by ref delayed by the pulse width,
* so it opens delay after the falling edge and closes width later.
.subckt sh_behav vdd vss in ref out preset width=0.6n c_hold=0.5p r_switch=500 delay=1p
Asense [ref] [dref] sh_sense
Alow dref dref_low sh_inverter
Alate dref dref_late sh_width
Asample [dref_low dref_late] dsample sh_and
Adrive [dsample] [sample] sh_drive
Bswitch in out I = V(in, out) / {r_switch} * logic_level(V(sample, vss), V(vdd, vss) / 2)
Chold out vss {c_hold}
Bpreset out vss I = (V(out, vss) - V(vdd, vss) / 2) / {r_switch} * logic_level(V(preset, vss), V(vdd, vss) / 2)
.model sh_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay={delay} fall_delay={delay})
.model sh_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model sh_width d_buffer(rise_delay={width} fall_delay={width})
.model sh_and d_and(rise_delay=1p fall_delay=1p)
.model sh_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p)
.ends sh_behav

* BIAS
* Each tap goes out through r_tap, which stands for the rppd string's own impedance.
.subckt bias_behav vdd vss en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf r_tap=10k
Bmid mid_tap vss V = V(vdd, vss) / 2
Blow low_tap vss V = V(vdd, vss) / 3
Bhigh high_tap vss V = 2 * V(vdd, vss) / 3
Bgate0 gate0_tap vss V = 13 * V(vdd, vss) / 24
Bgate1 gate1_tap vss V = 17 * V(vdd, vss) / 24
Bgate2 gate2_tap vss V = 22 * V(vdd, vss) / 24
Rmid mid_tap vmid {r_tap}
Rlow low_tap vl {r_tap}
Rhigh high_tap vh {r_tap}
Rgate0 gate0_tap vg0 {r_tap}
Rgate1 gate1_tap vg1 {r_tap}
Rgate2 gate2_tap vg2 {r_tap}
Btail vdd ib_tail I = 100u * logic_level(V(en, vss), V(vdd, vss) / 2)
Bcp vdd ib_cp I = 25u * logic_level(V(en, vss), V(vdd, vss) / 2)
Bdiv1 vdd ib_div1 I = 100u * logic_level(V(en, vss), V(vdd, vss) / 2)
Bdiv2 vdd ib_div2 I = 100u * logic_level(V(en, vss), V(vdd, vss) / 2)
Bobuf vdd ib_obuf I = 100u * logic_level(V(en, vss), V(vdd, vss) / 2)
.ends bias_behav

* TUNING WINDOW
.subckt window_behav vdd vss sense vl vh hi lo
Bhi hi vss V = V(vdd, vss) * logic_level(V(sense, vss), V(vh, vss))
Blo lo vss V = V(vdd, vss) * logic_level(V(vl, vss), V(sense, vss))
.ends window_behav

* TUNING WINDOW AT FITTED THRESHOLDS
* Each comparator is a flop set and cleared asynchronously at its two switching points, so
* it keeps the measured hysteresis. hi rises above hi_on and falls below hi_off, lo rises
* below lo_on and falls above lo_off.
.subckt window_fit vdd vss sense hi lo hi_on=0.8 hi_off=0.795 lo_on=0.395 lo_off=0.4
Asense_hi_on [sense] [above_hi_on] window_hi_on
Asense_hi_off [sense] [above_hi_off] window_hi_off
Asense_lo_on [sense] [above_lo_on] window_lo_on
Asense_lo_off [sense] [above_lo_off] window_lo_off
Azero zero window_zero
Abelow_hi_off above_hi_off below_hi_off window_inverter
Abelow_lo_on above_lo_on below_lo_on window_inverter
Ahi_latch zero zero above_hi_on below_hi_off dhi NULL window_latch
Alo_latch zero zero below_lo_on above_lo_off dlo NULL window_latch
Adrive [dhi dlo] [hi lo] window_drive
.model window_hi_on adc_bridge(in_low={hi_on - 1u} in_high={hi_on} rise_delay=1p fall_delay=1p)
.model window_hi_off adc_bridge(in_low={hi_off - 1u} in_high={hi_off} rise_delay=1p fall_delay=1p)
.model window_lo_on adc_bridge(in_low={lo_on - 1u} in_high={lo_on} rise_delay=1p fall_delay=1p)
.model window_lo_off adc_bridge(in_low={lo_off - 1u} in_high={lo_off} rise_delay=1p fall_delay=1p)
.model window_zero d_pulldown(load=0)
.model window_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model window_latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model window_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p)
.ends window_fit

* PHASE WINDOW
* As in the block, ref delayed by late samples fb and fb delayed by early samples ref, and
* the flag is the nand of the two. flop_delay stands for the flop, the gate and the setup
* time together, from the sampling edge to the flag at VDD/2.
.subckt pwin_behav vdd vss ref fb pe_flag late=0.6n early=0.6n flop_delay=0.25n
Asense [ref fb] [dref dfb] pwin_sense
Aref_late dref dref_late pwin_late
Afb_late dfb dfb_late pwin_early
Aref_flop dfb dref_late NULL NULL fb_in_time NULL pwin_flop
Afb_flop dref dfb_late NULL NULL ref_in_time NULL pwin_flop
Aflag [fb_in_time ref_in_time] dflag pwin_nand
Adrive [dflag] [pe_flag] pwin_drive
.model pwin_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay=1p fall_delay=1p)
.model pwin_late d_buffer(rise_delay={late} fall_delay={late})
.model pwin_early d_buffer(rise_delay={early} fall_delay={early})
.model pwin_flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ ic=0 rise_delay=1p fall_delay=1p)
.model pwin_nand d_nand(rise_delay=1p fall_delay=1p)
.model pwin_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p)
.ends pwin_behav

* BIAS FROM LINEAR ELEMENTS
* The same taps and currents as bias_behav from a resistor string and transconductances on en,
* because eleven B sources cost more than the rest of a long logic run.
.subckt bias_gated vdd vss en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf r_unit=1k r_tap=10k
Rstring0 vss low_tap {8 * r_unit}
Rstring1 low_tap mid_tap {4 * r_unit}
Rstring2 mid_tap gate0_tap {1 * r_unit}
Rstring3 gate0_tap high_tap {3 * r_unit}
Rstring4 high_tap gate1_tap {1 * r_unit}
Rstring5 gate1_tap gate2_tap {5 * r_unit}
Rstring6 gate2_tap vdd {2 * r_unit}
Rmid mid_tap vmid {r_tap}
Rlow low_tap vl {r_tap}
Rhigh high_tap vh {r_tap}
Rgate0 gate0_tap vg0 {r_tap}
Rgate1 gate1_tap vg1 {r_tap}
Rgate2 gate2_tap vg2 {r_tap}
Gtail vdd ib_tail en vss {100u / vdd}
Gcp vdd ib_cp en vss {25u / vdd}
Gdiv1 vdd ib_div1 en vss {100u / vdd}
Gdiv2 vdd ib_div2 en vss {100u / vdd}
Gobuf vdd ib_obuf en vss {100u / vdd}
.ends bias_gated

* LEAN BLOCKS FOR THE LOGIC RUNS
* A controlled source costs time in proportion to its derivative expressions, and the tanh
* thresholds of the blocks above made one pump cost as much as the rest of a loop. These
* take their controls from the logic's bridges or from other behavioural blocks, which are
* 0 or VDD with short ramps, so a control scales the current linearly instead.

* The buffer's edges come from a bridge with breakpoints at both ends of its ramp, which
* costs far fewer time points than an RC edge.
.subckt refbuf_lean vdd vss in out delay=30p edge=5p
Asense [in] [din] refbuf_sense
Adelay din dout refbuf_delay
Adrive [dout] [out] refbuf_drive
.model refbuf_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay=1p fall_delay=1p)
.model refbuf_delay d_buffer(rise_delay={delay} fall_delay={delay})
.model refbuf_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={edge} t_fall={edge})
.ends refbuf_lean

.subckt cp_lean vdd vss up upb dn dnb out ib trim0 trim1 en temp icp=370u mismatch=0 overlap=0 knee=1
+ late_up=0 late_dn=0 compliance=0.1 tci1=0 tci2=0
* The pump follows en alone, because the bias current that sets it here is switched by the
* same bias_en. tci1 and tci2 scale icp with the temp input, (T - 27 C) / 100 C in volts,
* in the form of the oscillator's tcf1 and tcf2.
Rdiode ib vss 24k
Bgain gain vss V = icp / (74 * vdd * vdd) * (62 + 12 / vdd * V(trim1, vss) + 6 / vdd * V(trim0, vss))
+ * V(en, vss) * (1 + V(temp, vss) * (tci1 + tci2 * V(temp, vss)))
Bpump vss out I = V(gain, vss) * (V(up, vss) * (1 + late_up * V(up_long, vss)) * tanh(max(V(vdd, out), 0) / compliance)
+ - (1 + mismatch) * V(dn, vss) * (1 + late_dn * V(dn_long, vss)) * tanh(max(V(out, vss), 0) / compliance)
+ + overlap * V(up, vss) * V(dn, vss) / vdd)
Asense [up dn] [dup ddn] cp_sense
Aup_late dup dup_late cp_knee
Adn_late ddn ddn_late cp_knee
Aup_long [dup dup_late] dup_long cp_and
Adn_long [ddn ddn_late] ddn_long cp_and
Adrive [dup_long ddn_long] [up_long dn_long] cp_drive
.model cp_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay=1p fall_delay=1p)
.model cp_knee d_buffer(rise_delay={knee} fall_delay={knee})
.model cp_and d_and(rise_delay=1p fall_delay=1p)
.model cp_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends cp_lean

.subckt lpf_lean vdd vss in c1 preset r_zero=6.8k c_integral=40p c_pole=1.5p r_switch=500
Rzero in c1 {r_zero}
Cintegral c1 vss {c_integral}
Cpole in vss {c_pole}
Bpreset_in in vss I = (V(in, vss) - V(vdd, vss) / 2) * V(preset, vss) / (r_switch * vdd)
Bpreset_c1 c1 vss I = (V(c1, vss) - V(vdd, vss) / 2) * V(preset, vss) / (r_switch * vdd)
.ends lpf_lean

.subckt sh_lean vdd vss in ref out preset width=0.6n c_hold=0.5p r_switch=500 delay=1p
Asense [ref] [dref] sh_sense
Alow dref dref_low sh_inverter
Alate dref dref_late sh_width
Asample [dref_low dref_late] dsample sh_and
Adrive [dsample] [sample] sh_drive
Bswitch in out I = V(in, out) * V(sample, vss) / (r_switch * vdd)
Chold out vss {c_hold}
Bpreset out vss I = (V(out, vss) - V(vdd, vss) / 2) * V(preset, vss) / (r_switch * vdd)
.model sh_sense adc_bridge(in_low={vdd / 2 - 1m} in_high={vdd / 2 + 1m} rise_delay={delay} fall_delay={delay})
.model sh_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model sh_width d_buffer(rise_delay={width} fall_delay={width})
.model sh_and d_and(rise_delay=1p fall_delay=1p)
.model sh_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p)
.ends sh_lean
