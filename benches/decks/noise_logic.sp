* Output noise of each stage that times the reference and feedback edges, its node held at mid-swing
* Run by hand as: ngspice -b HEADER CELLS benches/decks/noise_logic.sp (writes noise_logic.raw here)

* Each stage has an instance of its block of its own, with the stage's input forced to the level
* it has when the stage's output crosses, and the output held at its crossing level. The noise
* is the current into the held node (A^2/Hz). The held source also gives the node's drive
* current and, at 1 GHz, its capacitance. A CML output is held on both sides at its common
* mode, driven in antiphase, and its noise is the difference of the two currents.
.param vdd=1.2 cm_half=0.85 low_half=0.8 cm_quarter=0.92 low_quarter=0.8
+ start=1e5 stop=1e10 points=2 ac_frequency=1e9
.csparam start={start}
.csparam stop={stop}
.csparam points={points}
.csparam ac_frequency={ac_frequency}

.options sparse

* SUPPLIES
Vdd vdd 0 {vdd}
Venable en 0 {vdd}
Vlow low 0 0
Vnoise_input noise_input 0 0 ac 1 ; the input the noise analysis asks for
Rnoise_input noise_input 0 1k

* REFBUF: MID FALLS, THEN OUT RISES
Xrefbuf_mid vdd 0 vdd refbuf_mid_out refbuf
Cload_refbuf_mid refbuf_mid_out 0 40f
Vhold_ref_mid held_ref_mid 0 {vdd / 2} ac 1
Vsense_ref_mid held_ref_mid xrefbuf_mid.mid 0
Hcurrent_ref_mid sum_ref_mid 0 Vsense_ref_mid 1
Xrefbuf_out vdd 0 vdd refbuf_out refbuf
Cw_ref_buf_wire refbuf_out 0 30f ; 200 um to the PFD, the phase window and the sampling pulse
Cinputs_ref_buf refbuf_out 0 10f ; inputs of the PFD's flop, the phase window and the sampling pulse
Vforce_ref_out xrefbuf_out.mid 0 0
Vhold_ref_buf held_ref_buf 0 {vdd / 2} ac 1
Vsense_ref_buf held_ref_buf refbuf_out 0
Hcurrent_ref_buf sum_ref_buf sum_ref_mid Vsense_ref_buf 1

* PFD, UP SIDE: CLKNEG FALLS, CLKPOS RISES, NET5 RISES, Q_N FALLS, THE PASS NODE FALLS, UP RISES
Xpfd_r_clkneg vdd 0 vdd 0 en pfd_r_clkneg_up pfd_r_clkneg_upb pfd_r_clkneg_dn pfd_r_clkneg_dnb pfd
Cload_pfd_r_clkneg_up pfd_r_clkneg_up 0 12f
Cload_pfd_r_clkneg_upb pfd_r_clkneg_upb 0 12f
Cload_pfd_r_clkneg_dn pfd_r_clkneg_dn 0 12f
Cload_pfd_r_clkneg_dnb pfd_r_clkneg_dnb 0 12f
Vforce_pfd_r_clkneg_reset xpfd_r_clkneg.reset_b 0 {vdd}
Vhold_r_clkneg held_r_clkneg 0 {vdd / 2} ac 1
Vsense_r_clkneg held_r_clkneg xpfd_r_clkneg.xref_flop.clkneg 0
Hcurrent_r_clkneg sum_r_clkneg sum_ref_buf Vsense_r_clkneg 1
Xpfd_r_clkpos vdd 0 vdd 0 en pfd_r_clkpos_up pfd_r_clkpos_upb pfd_r_clkpos_dn pfd_r_clkpos_dnb pfd
Cload_pfd_r_clkpos_up pfd_r_clkpos_up 0 12f
Cload_pfd_r_clkpos_upb pfd_r_clkpos_upb 0 12f
Cload_pfd_r_clkpos_dn pfd_r_clkpos_dn 0 12f
Cload_pfd_r_clkpos_dnb pfd_r_clkpos_dnb 0 12f
Vforce_pfd_r_clkpos_reset xpfd_r_clkpos.reset_b 0 {vdd}
Vforce_pfd_r_clkpos_0 xpfd_r_clkpos.xref_flop.clkneg 0 0
Vhold_r_clkpos held_r_clkpos 0 {vdd / 2} ac 1
Vsense_r_clkpos held_r_clkpos xpfd_r_clkpos.xref_flop.clkpos 0
Hcurrent_r_clkpos sum_r_clkpos sum_r_clkneg Vsense_r_clkpos 1
Xpfd_r_net5 vdd 0 vdd 0 en pfd_r_net5_up pfd_r_net5_upb pfd_r_net5_dn pfd_r_net5_dnb pfd
Cload_pfd_r_net5_up pfd_r_net5_up 0 12f
Cload_pfd_r_net5_upb pfd_r_net5_upb 0 12f
Cload_pfd_r_net5_dn pfd_r_net5_dn 0 12f
Cload_pfd_r_net5_dnb pfd_r_net5_dnb 0 12f
Vforce_pfd_r_net5_reset xpfd_r_net5.reset_b 0 {vdd}
Vforce_pfd_r_net5_0 xpfd_r_net5.xref_flop.clkneg 0 0
Vforce_pfd_r_net5_1 xpfd_r_net5.xref_flop.clkpos 0 {vdd}
Vforce_pfd_r_net5_2 xpfd_r_net5.xref_flop.net6 0 0
Vhold_r_net5 held_r_net5 0 {vdd / 2} ac 1
Vsense_r_net5 held_r_net5 xpfd_r_net5.xref_flop.net5 0
Hcurrent_r_net5 sum_r_net5 sum_r_clkpos Vsense_r_net5 1
Xpfd_r_up_qn vdd 0 vdd 0 en pfd_r_up_qn_up pfd_r_up_qn_upb pfd_r_up_qn_dn pfd_r_up_qn_dnb pfd
Cload_pfd_r_up_qn_up pfd_r_up_qn_up 0 12f
Cload_pfd_r_up_qn_upb pfd_r_up_qn_upb 0 12f
Cload_pfd_r_up_qn_dn pfd_r_up_qn_dn 0 12f
Cload_pfd_r_up_qn_dnb pfd_r_up_qn_dnb 0 12f
Vforce_pfd_r_up_qn_reset xpfd_r_up_qn.reset_b 0 {vdd}
Vforce_pfd_r_up_qn_0 xpfd_r_up_qn.xref_flop.net5 0 {vdd}
Vhold_up_qn held_up_qn 0 {vdd / 2} ac 1
Vsense_up_qn held_up_qn xpfd_r_up_qn.up_qn 0
Hcurrent_up_qn sum_up_qn sum_r_net5 Vsense_up_qn 1
Xpfd_r_up_pass vdd 0 vdd 0 en pfd_r_up_pass_up pfd_r_up_pass_upb pfd_r_up_pass_dn pfd_r_up_pass_dnb pfd
Cload_pfd_r_up_pass_up pfd_r_up_pass_up 0 12f
Cload_pfd_r_up_pass_upb pfd_r_up_pass_upb 0 12f
Cload_pfd_r_up_pass_dn pfd_r_up_pass_dn 0 12f
Cload_pfd_r_up_pass_dnb pfd_r_up_pass_dnb 0 12f
Vforce_pfd_r_up_pass_reset xpfd_r_up_pass.reset_b 0 {vdd}
Vforce_pfd_r_up_pass_0 xpfd_r_up_pass.up_qn 0 0
Vhold_up_pass held_up_pass 0 {vdd / 2} ac 1
Vsense_up_pass held_up_pass xpfd_r_up_pass.up_pass 0
Hcurrent_up_pass sum_up_pass sum_up_qn Vsense_up_pass 1
Xpfd_r_up vdd 0 vdd 0 en pfd_r_up_up pfd_r_up_upb pfd_r_up_dn pfd_r_up_dnb pfd
Cload_pfd_r_up_up pfd_r_up_up 0 12f
Cload_pfd_r_up_upb pfd_r_up_upb 0 12f
Cload_pfd_r_up_dn pfd_r_up_dn 0 12f
Cload_pfd_r_up_dnb pfd_r_up_dnb 0 12f
Vforce_pfd_r_up_reset xpfd_r_up.reset_b 0 {vdd}
Vforce_pfd_r_up_0 xpfd_r_up.up_pass 0 0
Vhold_up held_up 0 {vdd / 2} ac 1
Vsense_up held_up pfd_r_up_up 0
Hcurrent_up sum_up sum_up_pass Vsense_up 1

* PFD, DN SIDE: CLKNEG FALLS, CLKPOS RISES, NET5 RISES, Q_N FALLS, THE PASS NODE FALLS, DN RISES
Xpfd_f_clkneg vdd 0 0 vdd en pfd_f_clkneg_up pfd_f_clkneg_upb pfd_f_clkneg_dn pfd_f_clkneg_dnb pfd
Cload_pfd_f_clkneg_up pfd_f_clkneg_up 0 12f
Cload_pfd_f_clkneg_upb pfd_f_clkneg_upb 0 12f
Cload_pfd_f_clkneg_dn pfd_f_clkneg_dn 0 12f
Cload_pfd_f_clkneg_dnb pfd_f_clkneg_dnb 0 12f
Vforce_pfd_f_clkneg_reset xpfd_f_clkneg.reset_b 0 {vdd}
Vhold_f_clkneg held_f_clkneg 0 {vdd / 2} ac 1
Vsense_f_clkneg held_f_clkneg xpfd_f_clkneg.xfb_flop.clkneg 0
Hcurrent_f_clkneg sum_f_clkneg sum_up Vsense_f_clkneg 1
Xpfd_f_clkpos vdd 0 0 vdd en pfd_f_clkpos_up pfd_f_clkpos_upb pfd_f_clkpos_dn pfd_f_clkpos_dnb pfd
Cload_pfd_f_clkpos_up pfd_f_clkpos_up 0 12f
Cload_pfd_f_clkpos_upb pfd_f_clkpos_upb 0 12f
Cload_pfd_f_clkpos_dn pfd_f_clkpos_dn 0 12f
Cload_pfd_f_clkpos_dnb pfd_f_clkpos_dnb 0 12f
Vforce_pfd_f_clkpos_reset xpfd_f_clkpos.reset_b 0 {vdd}
Vforce_pfd_f_clkpos_0 xpfd_f_clkpos.xfb_flop.clkneg 0 0
Vhold_f_clkpos held_f_clkpos 0 {vdd / 2} ac 1
Vsense_f_clkpos held_f_clkpos xpfd_f_clkpos.xfb_flop.clkpos 0
Hcurrent_f_clkpos sum_f_clkpos sum_f_clkneg Vsense_f_clkpos 1
Xpfd_f_net5 vdd 0 0 vdd en pfd_f_net5_up pfd_f_net5_upb pfd_f_net5_dn pfd_f_net5_dnb pfd
Cload_pfd_f_net5_up pfd_f_net5_up 0 12f
Cload_pfd_f_net5_upb pfd_f_net5_upb 0 12f
Cload_pfd_f_net5_dn pfd_f_net5_dn 0 12f
Cload_pfd_f_net5_dnb pfd_f_net5_dnb 0 12f
Vforce_pfd_f_net5_reset xpfd_f_net5.reset_b 0 {vdd}
Vforce_pfd_f_net5_0 xpfd_f_net5.xfb_flop.clkneg 0 0
Vforce_pfd_f_net5_1 xpfd_f_net5.xfb_flop.clkpos 0 {vdd}
Vforce_pfd_f_net5_2 xpfd_f_net5.xfb_flop.net6 0 0
Vhold_f_net5 held_f_net5 0 {vdd / 2} ac 1
Vsense_f_net5 held_f_net5 xpfd_f_net5.xfb_flop.net5 0
Hcurrent_f_net5 sum_f_net5 sum_f_clkpos Vsense_f_net5 1
Xpfd_f_dn_qn vdd 0 0 vdd en pfd_f_dn_qn_up pfd_f_dn_qn_upb pfd_f_dn_qn_dn pfd_f_dn_qn_dnb pfd
Cload_pfd_f_dn_qn_up pfd_f_dn_qn_up 0 12f
Cload_pfd_f_dn_qn_upb pfd_f_dn_qn_upb 0 12f
Cload_pfd_f_dn_qn_dn pfd_f_dn_qn_dn 0 12f
Cload_pfd_f_dn_qn_dnb pfd_f_dn_qn_dnb 0 12f
Vforce_pfd_f_dn_qn_reset xpfd_f_dn_qn.reset_b 0 {vdd}
Vforce_pfd_f_dn_qn_0 xpfd_f_dn_qn.xfb_flop.net5 0 {vdd}
Vhold_dn_qn held_dn_qn 0 {vdd / 2} ac 1
Vsense_dn_qn held_dn_qn xpfd_f_dn_qn.dn_qn 0
Hcurrent_dn_qn sum_dn_qn sum_f_net5 Vsense_dn_qn 1
Xpfd_f_dn_pass vdd 0 0 vdd en pfd_f_dn_pass_up pfd_f_dn_pass_upb pfd_f_dn_pass_dn pfd_f_dn_pass_dnb pfd
Cload_pfd_f_dn_pass_up pfd_f_dn_pass_up 0 12f
Cload_pfd_f_dn_pass_upb pfd_f_dn_pass_upb 0 12f
Cload_pfd_f_dn_pass_dn pfd_f_dn_pass_dn 0 12f
Cload_pfd_f_dn_pass_dnb pfd_f_dn_pass_dnb 0 12f
Vforce_pfd_f_dn_pass_reset xpfd_f_dn_pass.reset_b 0 {vdd}
Vforce_pfd_f_dn_pass_0 xpfd_f_dn_pass.dn_qn 0 0
Vhold_dn_pass held_dn_pass 0 {vdd / 2} ac 1
Vsense_dn_pass held_dn_pass xpfd_f_dn_pass.dn_pass 0
Hcurrent_dn_pass sum_dn_pass sum_dn_qn Vsense_dn_pass 1
Xpfd_f_dn vdd 0 0 vdd en pfd_f_dn_up pfd_f_dn_upb pfd_f_dn_dn pfd_f_dn_dnb pfd
Cload_pfd_f_dn_up pfd_f_dn_up 0 12f
Cload_pfd_f_dn_upb pfd_f_dn_upb 0 12f
Cload_pfd_f_dn_dn pfd_f_dn_dn 0 12f
Cload_pfd_f_dn_dnb pfd_f_dn_dnb 0 12f
Vforce_pfd_f_dn_reset xpfd_f_dn.reset_b 0 {vdd}
Vforce_pfd_f_dn_0 xpfd_f_dn.dn_pass 0 0
Vhold_dn held_dn 0 {vdd / 2} ac 1
Vsense_dn held_dn pfd_f_dn_dn 0
Hcurrent_dn sum_dn sum_dn_pass Vsense_dn 1

* DIVIDERS: EACH SLAVE DRIVEN BY ITS LATCHED MASTER, CLOCKS AT REST
Xbias_half vdd 0 en vmid_half vl_half vh_half vg0_half vg1_half vg2_half ib_tail_half ib_cp_half ib_half ib_half_load ib_obuf_half bias
Xdiv_half vdd 0 vdd vdd half_p half_n ib_half div2
Xdiv_half_load vdd 0 half_p half_n half_load_p half_load_n ib_half_load div2
Cw_half_p_wire half_p 0 3f
Cw_half_n_wire half_n 0 3f
Cw_half_load_p half_load_p 0 3f
Cw_half_load_n half_load_n 0 3f
Vforce_half_master_p xdiv_half.master_p 0 {vdd}
Vforce_half_master_n xdiv_half.master_n 0 {low_half}
Vhold_half_p held_half_p 0 {cm_half} ac 1
Vhold_half_n held_half_n 0 {cm_half} ac 1 180
Vsense_half_p held_half_p half_p 0
Vsense_half_n held_half_n half_n 0
Hcurrent_half_p sum_half split_half Vsense_half_p 1
Hcurrent_half_n split_half sum_dn Vsense_half_n -1
Xbias_quarter vdd 0 en vmid_quarter vl_quarter vh_quarter vg0_quarter vg1_quarter vg2_quarter ib_tail_quarter ib_cp_quarter ib_quarter_unused ib_quarter ib_obuf_quarter bias
Xdiv_quarter vdd 0 vdd vdd quarter_p quarter_n ib_quarter div2
Xquarter_load vdd 0 quarter_p quarter_n quarter_load_out cml2cmos
Cw_quarter_p_wire quarter_p 0 3f
Cw_quarter_n_wire quarter_n 0 3f
Cw_quarter_load quarter_load_out 0 3f
Vforce_quarter_master_p xdiv_quarter.master_p 0 {vdd}
Vforce_quarter_master_n xdiv_quarter.master_n 0 {low_quarter}
Vhold_quarter_p held_quarter_p 0 {cm_quarter} ac 1
Vhold_quarter_n held_quarter_n 0 {cm_quarter} ac 1 180
Vsense_quarter_p held_quarter_p quarter_p 0
Vsense_quarter_n held_quarter_n quarter_n 0
Hcurrent_quarter_p sum_quarter split_quarter Vsense_quarter_p 1
Hcurrent_quarter_n split_quarter sum_half Vsense_quarter_n -1

* CML2CMOS: FIRST_N RISES AT ITS SELF-BIASED TRIP POINT, SECOND_N FALLS, OUT RISES
Xcml_first_n vdd 0 cml_first_n_p cml_first_n_n cml_first_n_out cml2cmos
Vcm_cml_first_n_p cml_first_n_p 0 {cm_quarter}
Vcm_cml_first_n_n cml_first_n_n 0 {cm_quarter}
Cw_cml_first_n_out cml_first_n_out 0 3f
Vhold_first_n held_first_n 0 {vdd / 2} ac 1
Vsense_first_n held_first_n xcml_first_n.first_n 0
Hcurrent_first_n sum_first_n sum_quarter Vsense_first_n 1
Xcml_second_n vdd 0 cml_second_n_p cml_second_n_n cml_second_n_out cml2cmos
Vcm_cml_second_n_p cml_second_n_p 0 {cm_quarter}
Vcm_cml_second_n_n cml_second_n_n 0 {cm_quarter}
Vforce_cml_second_n_first_n xcml_second_n.first_n 0 {vdd}
Cw_cml_second_n_out cml_second_n_out 0 3f
Vhold_second_n held_second_n 0 {vdd / 2} ac 1
Vsense_second_n held_second_n xcml_second_n.second_n 0
Hcurrent_second_n sum_second_n sum_first_n Vsense_second_n 1
Xcml_div_clock vdd 0 cml_div_clock_p cml_div_clock_n cml_div_clock_out cml2cmos
Vcm_cml_div_clock_p cml_div_clock_p 0 {cm_quarter}
Vcm_cml_div_clock_n cml_div_clock_n 0 {cm_quarter}
Vforce_cml_div_clock_second_n xcml_div_clock.second_n 0 0
Cw_cml_div_clock_out cml_div_clock_out 0 3f
Xcml_div_clock_load vdd 0 cml_div_clock_out vdd cml_div_clock_load_out div6 ; div6 held in reset as the clock's load
Cload_cml_div_clock_load cml_div_clock_load_out 0 22f
Vhold_div_clock held_div_clock 0 {vdd / 2} ac 1
Vsense_div_clock held_div_clock cml_div_clock_out 0
Hcurrent_div_clock sum_div_clock sum_second_n Vsense_div_clock 1

* DIV6: FEEDBACK FALLS ON THE CLOCK, COUNT3 RISES, OUT_B FALLS, OUT RISES
* The ring is evaluated with the clock high and every stage's dynamic nodes forced for the
* feedback edge, and held in reset with the clock low, where every node is driven, for the
* three static stages.
Xdiv6_feedback vdd 0 vdd low div6_feedback_out div6
Cw_div6_feedback_out div6_feedback_out 0 22f ; 100 um to the PFD and the phase window, and their inputs
Vforce_div6_feedback_evaluate1 xdiv6_feedback.evaluate1 0 {vdd}
Vforce_div6_feedback_evaluate2 xdiv6_feedback.evaluate2 0 {vdd}
Vforce_div6_feedback_evaluate3 xdiv6_feedback.evaluate3 0 {vdd}
Vforce_div6_feedback_sample1 xdiv6_feedback.sample1 0 0
Vforce_div6_feedback_sample2 xdiv6_feedback.sample2 0 0
Vforce_div6_feedback_sample3 xdiv6_feedback.sample3 0 0
Vhold_feedback held_feedback 0 {vdd / 2} ac 1
Vsense_feedback held_feedback xdiv6_feedback.feedback 0
Hcurrent_feedback sum_feedback sum_div_clock Vsense_feedback 1
Xdiv6_count3 vdd 0 low vdd div6_count3_out div6
Cw_div6_count3_out div6_count3_out 0 22f ; 100 um to the PFD and the phase window, and their inputs
Vforce_div6_count3_feedback xdiv6_count3.feedback 0 0
Vhold_count3 held_count3 0 {vdd / 2} ac 1
Vsense_count3 held_count3 xdiv6_count3.count3 0
Hcurrent_count3 sum_count3 sum_feedback Vsense_count3 1
Xdiv6_out_b vdd 0 low vdd div6_out_b_out div6
Cw_div6_out_b_out div6_out_b_out 0 22f ; 100 um to the PFD and the phase window, and their inputs
Vforce_div6_out_b_count3 xdiv6_out_b.count3 0 {vdd}
Vhold_out_b held_out_b 0 {vdd / 2} ac 1
Vsense_out_b held_out_b xdiv6_out_b.out_b 0
Hcurrent_out_b sum_out_b sum_count3 Vsense_out_b 1
Xdiv6_fb vdd 0 low vdd div6_fb_out div6
Cw_div6_fb_out div6_fb_out 0 22f ; 100 um to the PFD and the phase window, and their inputs
Vforce_div6_fb_out_b xdiv6_fb.out_b 0 0
Vhold_fb held_fb 0 {vdd / 2} ac 1
Vsense_fb held_fb div6_fb_out 0
Hcurrent_fb sum_fb sum_out_b Vsense_fb 1

.control
set sqrnoise
set filetype=ascii
op
let current_ref_mid = i(Vsense_ref_mid)
print current_ref_mid
let current_ref_buf = i(Vsense_ref_buf)
print current_ref_buf
let current_r_clkneg = i(Vsense_r_clkneg)
print current_r_clkneg
let current_r_clkpos = i(Vsense_r_clkpos)
print current_r_clkpos
let current_r_net5 = i(Vsense_r_net5)
print current_r_net5
let current_up_qn = i(Vsense_up_qn)
print current_up_qn
let current_up_pass = i(Vsense_up_pass)
print current_up_pass
let current_up = i(Vsense_up)
print current_up
let current_f_clkneg = i(Vsense_f_clkneg)
print current_f_clkneg
let current_f_clkpos = i(Vsense_f_clkpos)
print current_f_clkpos
let current_f_net5 = i(Vsense_f_net5)
print current_f_net5
let current_dn_qn = i(Vsense_dn_qn)
print current_dn_qn
let current_dn_pass = i(Vsense_dn_pass)
print current_dn_pass
let current_dn = i(Vsense_dn)
print current_dn
let current_half = i(Vsense_half_p) - i(Vsense_half_n)
print current_half
let current_quarter = i(Vsense_quarter_p) - i(Vsense_quarter_n)
print current_quarter
let current_first_n = i(Vsense_first_n)
print current_first_n
let current_second_n = i(Vsense_second_n)
print current_second_n
let current_div_clock = i(Vsense_div_clock)
print current_div_clock
let current_feedback = i(Vsense_feedback)
print current_feedback
let current_count3 = i(Vsense_count3)
print current_count3
let current_out_b = i(Vsense_out_b)
print current_out_b
let current_fb = i(Vsense_fb)
print current_fb
ac lin 1 $&ac_frequency $&ac_frequency
let capacitance_ref_mid = imag(i(Vsense_ref_mid)) / (2 * pi * $&ac_frequency)
print capacitance_ref_mid
let capacitance_ref_buf = imag(i(Vsense_ref_buf)) / (2 * pi * $&ac_frequency)
print capacitance_ref_buf
let capacitance_r_clkneg = imag(i(Vsense_r_clkneg)) / (2 * pi * $&ac_frequency)
print capacitance_r_clkneg
let capacitance_r_clkpos = imag(i(Vsense_r_clkpos)) / (2 * pi * $&ac_frequency)
print capacitance_r_clkpos
let capacitance_r_net5 = imag(i(Vsense_r_net5)) / (2 * pi * $&ac_frequency)
print capacitance_r_net5
let capacitance_up_qn = imag(i(Vsense_up_qn)) / (2 * pi * $&ac_frequency)
print capacitance_up_qn
let capacitance_up_pass = imag(i(Vsense_up_pass)) / (2 * pi * $&ac_frequency)
print capacitance_up_pass
let capacitance_up = imag(i(Vsense_up)) / (2 * pi * $&ac_frequency)
print capacitance_up
let capacitance_f_clkneg = imag(i(Vsense_f_clkneg)) / (2 * pi * $&ac_frequency)
print capacitance_f_clkneg
let capacitance_f_clkpos = imag(i(Vsense_f_clkpos)) / (2 * pi * $&ac_frequency)
print capacitance_f_clkpos
let capacitance_f_net5 = imag(i(Vsense_f_net5)) / (2 * pi * $&ac_frequency)
print capacitance_f_net5
let capacitance_dn_qn = imag(i(Vsense_dn_qn)) / (2 * pi * $&ac_frequency)
print capacitance_dn_qn
let capacitance_dn_pass = imag(i(Vsense_dn_pass)) / (2 * pi * $&ac_frequency)
print capacitance_dn_pass
let capacitance_dn = imag(i(Vsense_dn)) / (2 * pi * $&ac_frequency)
print capacitance_dn
let capacitance_half = imag(i(Vsense_half_p) - i(Vsense_half_n)) / (4 * pi * $&ac_frequency)
print capacitance_half
let capacitance_quarter = imag(i(Vsense_quarter_p) - i(Vsense_quarter_n)) / (4 * pi * $&ac_frequency)
print capacitance_quarter
let capacitance_first_n = imag(i(Vsense_first_n)) / (2 * pi * $&ac_frequency)
print capacitance_first_n
let capacitance_second_n = imag(i(Vsense_second_n)) / (2 * pi * $&ac_frequency)
print capacitance_second_n
let capacitance_div_clock = imag(i(Vsense_div_clock)) / (2 * pi * $&ac_frequency)
print capacitance_div_clock
let capacitance_feedback = imag(i(Vsense_feedback)) / (2 * pi * $&ac_frequency)
print capacitance_feedback
let capacitance_count3 = imag(i(Vsense_count3)) / (2 * pi * $&ac_frequency)
print capacitance_count3
let capacitance_out_b = imag(i(Vsense_out_b)) / (2 * pi * $&ac_frequency)
print capacitance_out_b
let capacitance_fb = imag(i(Vsense_fb)) / (2 * pi * $&ac_frequency)
print capacitance_fb
* The stages share no device, so one analysis of the summed currents gives each stage's own
* noise in the contributions of its instances.
noise v(sum_fb) Vnoise_input dec $&points $&start $&stop 1
setplot noise1
write noise_logic.raw
.endc

.end
