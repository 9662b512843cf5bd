* Lowest tuning voltage with the pump's down side held on, the reach that the oscillator's stress runs take
* Run by hand as: ngspice -b WRAPPER, where WRAPPER includes HEADER, CELLS and this deck and then sets the corner's .param vdd (prints name = value lines)

* The pump bench's fixture (bias, pump at its largest trim, filter, hold and the core's
* varactors) with down held on and up held off, as when the loop is driven below its band for
* good. The run starts from the operating point, where C1 has come down to the pump's output,
* and the sampling pulses of a few ideal reference cycles add the hold's own steps.
.param vdd=1.2 duty=0.5
.param period=4n edge=50p first_edge=1n settle=5n stop=21n
.csparam settle={settle}
.csparam stop={stop}

.options method=trap

* SUPPLIES AND CONTROLS
Vsupply vdd 0 {vdd}
Vpump_supply vdd_pump 0 {vdd}
Vbias_enable bias_en 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vpreset preset 0 0

* BIAS
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Cw_ib_cp_wire ib_cp 0 30f ; 200 um of Metal2 at 0.15 fF/um to the pump
Cw_vl_wire vl 0 15f
Cw_vh_wire vh 0 15f

* PUMP HELD DOWN
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Xpump vdd_pump 0 up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Cw_pump_out_wire pump_out 0 5f ; 30 um branch to the hold switch

* FILTER AND HOLD
Xfilter vdd 0 pump_out c1 preset lpf
Cw_c1_wire c1 0 15f ; 100 um to the window comparators
Vref ref 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {duty * period - edge} {period})
Xhold vdd 0 pump_out ref vtune preset sh

* VARACTOR LOAD
* The core with its tail off and the band code at zero, as in the pump bench
Vtail_probe ib_tail tail_in 0
Xcore vdd 0 tank_p tank_n vtune 0 0 0 0 0 tail_in vg0 vg1 vg2 0 vco_core
Xcoil tank_p tank_n vdd coil

.control
set num_threads=1
save v(vtune) v(pump_out) v(c1)
tran 5p $&stop 0 20p
meas tran vtune_floor_v min v(vtune) from=$&settle to=$&stop
meas tran output_floor_v min v(pump_out) from=$&settle to=$&stop
meas tran c1_mean_v avg v(c1) from=$&settle to=$&stop
meas tran vtune_mean_v avg v(vtune) from=$&settle to=$&stop
echo "vtune_floor_v = $&vtune_floor_v"
echo "output_floor_v = $&output_floor_v"
echo "c1_mean_v = $&c1_mean_v"
echo "vtune_mean_v = $&vtune_mean_v"

.endc

.end
