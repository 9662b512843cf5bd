* Pump reference in DC: the pump's input current, up and dn at VL, vmid and VH, the sources' headroom and Icp R1
* Run by hand as: ngspice -b WRAPPER, where WRAPPER includes HEADER, CELLS and this deck and then sets the corner's .param vdd (prints name = value lines)

* The pump's output is held at each point with one side switched on. psrc_headroom is VDD less
* the PMOS source's drain with up on, nsrc_headroom the NMOS source's drain with dn on. R1 is a
* replica of the filter's resistor.
.param vdd=1.2 trim1=1 trim0=0 r1_test=0.1
.csparam vdd={vdd}
.csparam r1_test={r1_test}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vpump_supply vdd_pump 0 {vdd}
Vbias_enable bias_en 0 {vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim0 trim0 0 {trim0 * vdd}

* BIAS
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=0.3u ng=4 ; the loads of the other mirrors
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Vpump_input ib_cp ib_pump 0

* PUMP
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vout pump_out 0 {vdd / 2}
Xpump vdd_pump 0 up upb dn dnb pump_out ib_pump trim0 trim1 bias_en cp

* FILTER RESISTOR
Vr1 r1_top 0 {r1_test}
Xr1_replica r1_top 0 0 rppd w=2u l=67.85u b=0 ; as xr1 of the filter

.control
* VL
let level = vdd / 3
alter Vout dc = $&level
alter Vup dc = $&vdd
alter Vupb dc = 0
op
let up_ua_vl = i(Vout) * 1e6
let psrc_headroom_v_vl = vdd - v(xpump.psrc)
echo "up_ua_vl = $&up_ua_vl"
echo "psrc_headroom_v_vl = $&psrc_headroom_v_vl"
alter Vup dc = 0
alter Vupb dc = $&vdd
alter Vdn dc = $&vdd
alter Vdnb dc = 0
op
let dn_ua_vl = -i(Vout) * 1e6
let nsrc_headroom_v_vl = v(xpump.nsrc)
echo "dn_ua_vl = $&dn_ua_vl"
echo "nsrc_headroom_v_vl = $&nsrc_headroom_v_vl"
alter Vdn dc = 0
alter Vdnb dc = $&vdd

* VMID
let level = vdd / 2
alter Vout dc = $&level
alter Vup dc = $&vdd
alter Vupb dc = 0
op
let up_ua_vmid = i(Vout) * 1e6
let psrc_headroom_v_vmid = vdd - v(xpump.psrc)
echo "up_ua_vmid = $&up_ua_vmid"
echo "psrc_headroom_v_vmid = $&psrc_headroom_v_vmid"
alter Vup dc = 0
alter Vupb dc = $&vdd
alter Vdn dc = $&vdd
alter Vdnb dc = 0
op
let dn_ua_vmid = -i(Vout) * 1e6
let nsrc_headroom_v_vmid = v(xpump.nsrc)
echo "dn_ua_vmid = $&dn_ua_vmid"
echo "nsrc_headroom_v_vmid = $&nsrc_headroom_v_vmid"
alter Vdn dc = 0
alter Vdnb dc = $&vdd

* VH
let level = 2 * vdd / 3
alter Vout dc = $&level
alter Vup dc = $&vdd
alter Vupb dc = 0
op
let up_ua_vh = i(Vout) * 1e6
let psrc_headroom_v_vh = vdd - v(xpump.psrc)
echo "up_ua_vh = $&up_ua_vh"
echo "psrc_headroom_v_vh = $&psrc_headroom_v_vh"
alter Vup dc = 0
alter Vupb dc = $&vdd
alter Vdn dc = $&vdd
alter Vdnb dc = 0
op
let dn_ua_vh = -i(Vout) * 1e6
let nsrc_headroom_v_vh = v(xpump.nsrc)
echo "dn_ua_vh = $&dn_ua_vh"
echo "nsrc_headroom_v_vh = $&nsrc_headroom_v_vh"
alter Vdn dc = 0
alter Vdnb dc = $&vdd

* IDLE AT VMID
let level = vdd / 2
alter Vout dc = $&level
op
let pump_input_ua = i(Vpump_input) * 1e6
let pump_power_mw = -i(Vpump_supply) * vdd * 1e3
let r1_kohm = -r1_test / i(Vr1) / 1e3
echo "pump_input_ua = $&pump_input_ua"
echo "pump_power_mw = $&pump_power_mw"
echo "r1_kohm = $&r1_kohm"
.endc

.end
