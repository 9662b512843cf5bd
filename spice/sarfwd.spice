.subckt sarfwd vdd vss ref bias_en vco_en div_en pfd_en preset trim0 trim1 b0 b1 b2 b3 b4
+ clk_p clk_n fb pe_flag win_hi win_lo vtune c1

* BIAS
Xbias vdd vss bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Cw_ib_tail_wire ib_tail vss 30f ; 200 um of Metal2 at 0.15 fF/um to the core's tail diode
Cw_ib_cp_wire ib_cp vss 30f ; 200 um to the pump
Cw_ib_div1_wire ib_div1 vss 15f ; 100 um to the first divider
Cw_ib_div2_wire ib_div2 vss 15f ; 100 um to the second divider
Cw_ib_obuf_wire ib_obuf vss 30f ; 200 um to the output buffer beside the core
Cw_vl_wire vl vss 15f ; 100 um to the window comparators
Cw_vh_wire vh vss 15f
Cw_vg0_wire vg0 vss 15f ; 100 um to the varactor gate resistors
Cw_vg1_wire vg1 vss 15f
Cw_vg2_wire vg2 vss 15f

* OSCILLATOR
Xcore vdd vss tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 vco_en vco_core
Xcoil tp tn vdd coil
Xroute tp tn vss tank_route ; the tank's route to the buffer and the first divider, outside the drawn core

* OUTPUT BUFFER
Xobuf vdd vss tp tn clk_p clk_n ib_obuf obuf

* DIVIDER CHAIN
Xdiv_first vdd vss tp tn half_p half_n ib_div1 div2
Cw_half_p_wire half_p vss 3f ; 20 um of Metal2 to the second divider
Cw_half_n_wire half_n vss 3f
Xdiv_second vdd vss half_p half_n quarter_p quarter_n ib_div2 div2
Cw_quarter_p_wire quarter_p vss 3f ; 20 um to the level converter
Cw_quarter_n_wire quarter_n vss 3f
Xcml2cmos vdd vss quarter_p quarter_n div_clock cml2cmos
Cw_div_clock_wire div_clock vss 3f ; 20 um to the TSPC divider
Xdiv_reset div_reset div_en vdd vss sg13g2_inv_2 ; holds div6 in reset while div_en is low
Cw_div_reset_wire div_reset vss 3f
Xdiv6 vdd vss div_clock div_reset fb div6
Cw_fb_wire fb vss 15f ; 100 um to the PFD and the phase window

* REFERENCE
Xrefbuf vdd vss ref ref_buf refbuf
Cw_ref_buf_wire ref_buf vss 30f ; 200 um to the PFD, the phase window and the sampling pulse

* PHASE DETECTION
Xpfd vdd vss ref_buf fb pfd_en up upb dn dnb pfd
Cw_up_wire up vss 4f ; 25 um from the PFD to the pump switches
Cw_upb_wire upb vss 4f
Cw_dn_wire dn vss 4f
Cw_dnb_wire dnb vss 4f
Xpwin vdd vss ref_buf fb pe_flag pwin

* PUMP AND FILTER
* The pump is enabled with the bias so that its mirrors and dummy buffer have settled
* before pfd_en releases the PFD.
Xpump vdd vss up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Cw_pump_out_wire pump_out vss 5f ; 30 um branch to the hold switch, the run to the filter is in lpf
Xfilter vdd vss pump_out c1 preset lpf
Cw_c1_wire c1 vss 15f ; 100 um to the window comparators

* SAMPLE AND HOLD
Xhold vdd vss pump_out ref_buf vtune preset sh

* TUNING WINDOW
Xwindow vdd vss c1 vl vh win_hi win_lo window

.ends sarfwd
