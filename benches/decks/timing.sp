* Sampling instant of the hold against the pump's pulses, loop locked, at one reference duty
* Run by hand as: ngspice -b WRAPPER, where WRAPPER includes HEADER, CELLS and this deck and then sets the corner's .param vdd and the run's duty, offset, level and cycles (writes timing.txt)

* The pump bench's fixture (bias, reference buffer, PFD, pump, filter, hold and the core's
* varactors) with fb at the reference frequency and a fixed offset from ref, as in lock. The
* filter and the hold node start at level. Every rising ref edge lies inside the run, the last
* one 0.3 ns before its end, so each of the cycles is whole.
.param vdd=1.2 duty=0.5 offset=-10p level=0.6 cycles=4
.param period=4n edge=50p first_edge=1n release=0.5n
.csparam stop={first_edge + cycles * period + 0.3n}

.options method=trap

* SUPPLIES AND CONTROLS
Vsupply vdd 0 {vdd}
Vpump_supply vdd_pump 0 {vdd}
Vbias_enable bias_en 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 0
Vpreset preset 0 0
Vpfd_enable pfd_en 0 PWL(0 0 {release} 0 {release + edge} {vdd})

* BIAS
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4 ; the dividers' and buffer's diodes
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Cw_ib_cp_wire ib_cp 0 30f ; 200 um of Metal2 at 0.15 fF/um to the pump
Cw_vl_wire vl 0 15f
Cw_vh_wire vh 0 15f

* REFERENCE
Vref ref_source 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {duty * period - edge} {period})
Rref_source ref_source ref 50
Xrefbuf vdd 0 ref ref_buf refbuf
Cw_ref_buf_wire ref_buf 0 30f ; 200 um to the PFD, the phase window and the sampling pulse
Cpwin_ref ref_buf 0 4f ; the phase window's delay gate and flip-flop inputs

* FEEDBACK
Vfb fb_source 0 PULSE(0 {vdd} {first_edge + offset} {edge} {edge} {period / 2 - edge} {period})
Rfb_source fb_source fb_in 50
Xfb_first fb_mid fb_in vdd 0 sg13g2_inv_2
Xfb_second fb fb_mid vdd 0 sg13g2_inv_2
Cw_fb_wire fb 0 15f ; 100 um to the PFD and the phase window
Cpwin_fb fb 0 4f

* PFD AND PUMP
Xpfd vdd 0 ref_buf fb pfd_en up upb dn dnb pfd
Cw_up_wire up 0 4f ; 25 um from the PFD to the pump switches
Cw_upb_wire upb 0 4f
Cw_dn_wire dn 0 4f
Cw_dnb_wire dnb 0 4f
Xpump vdd_pump 0 up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Cw_pump_out_wire pump_out 0 5f ; 30 um branch to the hold switch

* FILTER AND HOLD
Xfilter vdd 0 pump_out c1 preset lpf
Cw_c1_wire c1 0 15f ; 100 um to the window comparators
Xhold vdd 0 pump_out ref_buf vtune preset sh

* VARACTOR LOAD
* The core with its tail off and the band code at zero, as in the pump bench
Vtail_probe ib_tail tail_in 0
Xcore vdd 0 tank_p tank_n vtune 0 0 0 0 0 tail_in vg0 vg1 vg2 0 vco_core
Xcoil tank_p tank_n vdd coil

* START IN THE WINDOW
.ic v(c1)={level} v(pump_out)={level} v(vtune)={level}

.control
set num_threads=1
save v(ref_buf) v(up) v(dn) v(xhold.sample)
tran 5p $&stop 0 20p
wrdata timing.txt v(ref_buf) v(up) v(dn) v(xhold.sample)
.endc

.end
