* Hold switch charge sharing in one sampling pulse, with and without a step between the filter and the hold node
* Run by hand as: ngspice -b WRAPPER, where WRAPPER includes HEADER, CELLS and this deck and then sets the corner's .param vdd and the point's level (prints name = value lines)

* Two copies of the pump bench's fixture (bias, reference buffer, PFD held in reset, pump,
* filter, hold and the varactor load) share one reference. In the stepped copy C1 and C2 start
* step above the hold node, in the other all three start at level. The step removed by the
* first sampling pulse is the difference of the two copies, which takes out the pedestal and
* the leakage, and read once both switch devices are off again.
.param vdd=1.2 level=0.6 step=10m duty=0.5 c_varactor=120f
.param period=4n edge=50p first_edge=1n
.csparam vdd={vdd}
.csparam step={step}
.csparam stop={first_edge + period + 0.5n}

.options method=trap

* ONE FIXTURE
.subckt hold_fixture vdd ref_source
Vpump_supply vdd_pump 0 {vdd}
Vbias_enable bias_en 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 0
Vpreset preset 0 0
Vpfd_enable pfd_en 0 0
Vfb fb 0 0

Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=0.3u ng=4 ; the core's tail and the other mirrors
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Cw_ib_cp_wire ib_cp 0 30f ; 200 um of Metal2 at 0.15 fF/um to the pump
Cw_vl_wire vl 0 15f
Cw_vh_wire vh 0 15f

Rref_source ref_source ref 50
Xrefbuf vdd 0 ref ref_buf refbuf
Cw_ref_buf_wire ref_buf 0 30f ; 200 um to the PFD, the phase window and the sampling pulse
Cpwin_ref ref_buf 0 4f ; the phase window's delay gate and flip-flop inputs
Xpfd vdd 0 ref_buf fb pfd_en up upb dn dnb pfd

Cw_up_wire up 0 4f ; 25 um from the PFD to the pump switches
Cw_upb_wire upb 0 4f
Cw_dn_wire dn 0 4f
Cw_dnb_wire dnb 0 4f
Xpump vdd_pump 0 up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Cw_pump_out_wire pump_out 0 5f ; 30 um branch to the hold switch
Xfilter vdd 0 pump_out c1 preset lpf
Cw_c1_wire c1 0 15f ; 100 um to the window comparators
Xhold vdd 0 pump_out ref_buf vtune preset sh
Cvaractors vtune 0 {c_varactor}
.ends hold_fixture

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {duty * period - edge} {period})

Xstepped vdd ref_source hold_fixture
Xsteady vdd ref_source hold_fixture

.ic v(xstepped.c1)={level + step} v(xstepped.pump_out)={level + step} v(xstepped.vtune)={level}
.ic v(xsteady.c1)={level} v(xsteady.pump_out)={level} v(xsteady.vtune)={level}

.control
set num_threads=1
* only the nodes read below, because ngspice keeps every node otherwise
save v(xstepped.xhold.sample) v(xstepped.xhold.sampleb) v(xstepped.ref_buf) v(xstepped.pump_out) v(xstepped.vtune) v(xsteady.pump_out) v(xsteady.vtune)
tran 5p $&stop 0 20p
let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
meas tran opened when v(xstepped.xhold.sample)=half rise=1
meas tran closed when v(xstepped.xhold.sample)=half fall=1
meas tran nmos_off when v(xstepped.xhold.sample)=low fall=1
meas tran pmos_off when v(xstepped.xhold.sampleb)=high rise=1
meas tran ref_fall when v(xstepped.ref_buf)=half fall=1
meas tran ref_next when v(xstepped.ref_buf)=half rise=2
let difference = v(xstepped.pump_out) - v(xstepped.vtune) - v(xsteady.pump_out) + v(xsteady.vtune)
let after = nmos_off
if pmos_off > nmos_off
  let after = pmos_off
end
meas tran before find difference at=ref_fall
meas tran left find difference at=$&after
let hold_share = 1 - left / before
let sample_open_ns = (opened - ref_fall) * 1e9
let sample_width_ns = (closed - opened) * 1e9
let sample_end_margin_ns = (ref_next - closed) * 1e9
let switch_off_ns = (after - closed) * 1e9
let step_mv = before * 1e3
echo "hold_share = $&hold_share"
echo "step_mv = $&step_mv"
echo "sample_open_ns = $&sample_open_ns"
echo "sample_width_ns = $&sample_width_ns"
echo "sample_end_margin_ns = $&sample_end_margin_ns"
echo "switch_off_ns = $&switch_off_ns"
.endc

.end
