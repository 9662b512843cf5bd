* Pump noise with up and dn both on, as in the PFD's reset overlap, into the filter node held at vout
* Run by hand as: ngspice -b HEADER CELLS benches/decks/noise_pump.sp (writes noise_pump.raw here)

* The noise is the current into the held node (out), in A^2/Hz. It holds the pump's sources
* and R1's thermal noise through C1; the budget scales the pump's part by the overlap's share
* of the reference period.
.param vdd=1.2 vout=0.6 trim1=1 trim0=0 start=1e4 stop=1e9 points=10
.csparam start={start}
.csparam stop={stop}
.csparam points={points}

.options sparse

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
Cw_ib_cp_wire ib_cp 0 30f ; 200 um of Metal2 at 0.15 fF/um to the pump

* PFD OUTPUTS, BOTH ON
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0

* PUMP AND FILTER
Vpreset preset 0 0
Xpump vdd_pump 0 up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Xfilter vdd 0 pump_out c1 preset lpf

* HELD FILTER NODE
Vhold held 0 {vout} ac 1
Vsense held pump_out 0
Hcurrent out 0 Vsense 1

.control
set sqrnoise
set filetype=ascii
noise v(out) Vhold dec $&points $&start $&stop 1
setplot noise1
write noise_pump.raw
.endc

.end
