* Edges of the reference and feedback paths into the PFD, for their slopes and the divider chain's delay
* Run by hand as: ngspice -b HEADER CELLS benches/decks/noise_edges.sp (writes noise_edges.txt here)

* The tank stand-in, reset and loads are those of the divider chain's own fit. The reference
* comes through its 50 Ohm source and refbuf, and fb from div6, so both PFD flops set every
* cycle whatever their offset.
.param vdd=1.2 carrier=6e9 amplitude=0.6 ref_delay=1.5n
+ time_step=3.333p stop_time=12n reset_release=1n

.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Venable en 0 {vdd}

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xbuffer_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4

* TANK STAND-IN
Vtank_p source_p 0 sin({vdd} {amplitude / 2} {carrier} 0 0 0)
Vtank_n source_n 0 sin({vdd} {amplitude / 2} {carrier} 0 0 180)
Rtank_p source_p tp 100
Rtank_n source_n tn 100
Ctank_p tp 0 40f ; output buffer input and 150 um of tank route
Ctank_n tn 0 40f

* RESET
Vreset reset_source 0 PWL(0 {vdd} {reset_release} {vdd} {reset_release + 100p} 0)
Rreset reset_source div_reset 1k

* DIVIDER CHAIN
Xdiv_first vdd 0 tp tn half_p half_n ib_div1 div2
Cw_half_p_wire half_p 0 3f
Cw_half_n_wire half_n 0 3f
Xdiv_second vdd 0 half_p half_n quarter_p quarter_n ib_div2 div2
Cw_quarter_p_wire quarter_p 0 3f
Cw_quarter_n_wire quarter_n 0 3f
Xcml2cmos vdd 0 quarter_p quarter_n div_clock cml2cmos
Cw_div_clock_wire div_clock 0 3f
Xdiv6 vdd 0 div_clock div_reset fb div6
Cw_fb_wire fb 0 15f ; 100 um to the PFD and the phase window
Cpwin_fb fb 0 4f

* REFERENCE
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 50p 50p 1.95n 4n)
Rref_source ref_source ref 50
Xrefbuf vdd 0 ref ref_buf refbuf
Cw_ref_buf_wire ref_buf 0 30f ; 200 um to the PFD, the phase window and the sampling pulse
Cpwin_ref ref_buf 0 4f
Csh_ref ref_buf 0 3f ; the sampling pulse's inverter and delay gate

* PFD AND THE PUMP'S DRIVER GATES
Xpfd vdd 0 ref_buf fb en up upb dn dnb pfd
Cw_up_wire up 0 12f ; 25 um and the pump's driver gates
Cw_upb_wire upb 0 12f
Cw_dn_wire dn 0 12f
Cw_dnb_wire dnb 0 12f

* The latches would sit balanced in a noiseless run, so each divider output is given a side.
.ic v(half_p)={vdd} v(half_n)={vdd - 0.3} v(quarter_p)={vdd} v(quarter_n)={vdd - 0.3}
.tran {time_step} {stop_time} 0 {time_step}

.control
save v(tp) v(tn) v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(xcml2cmos.first_n) v(xcml2cmos.second_n) v(div_clock) v(xdiv6.feedback) v(xdiv6.count3) v(xdiv6.out_b) v(fb) v(xrefbuf.mid) v(ref_buf) v(xpfd.xref_flop.clkneg) v(xpfd.xref_flop.clkpos) v(xpfd.xref_flop.net5) v(xpfd.up_qn) v(xpfd.up_pass) v(up) v(xpfd.xfb_flop.clkneg) v(xpfd.xfb_flop.clkpos) v(xpfd.xfb_flop.net5) v(xpfd.dn_qn) v(xpfd.dn_pass) v(dn)
run
wrdata noise_edges.txt v(tp)-v(tn) v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(xcml2cmos.first_n) v(xcml2cmos.second_n) v(div_clock) v(xdiv6.feedback) v(xdiv6.count3) v(xdiv6.out_b) v(fb) v(xrefbuf.mid) v(ref_buf) v(xpfd.xref_flop.clkneg) v(xpfd.xref_flop.clkpos) v(xpfd.xref_flop.net5) v(xpfd.up_qn) v(xpfd.up_pass) v(up) v(xpfd.xfb_flop.clkneg) v(xpfd.xfb_flop.clkpos) v(xpfd.xfb_flop.net5) v(xpfd.dn_qn) v(xpfd.dn_pass) v(dn)
.endc

.end
