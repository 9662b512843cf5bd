* Output noise of the varactor gate-bias buses vg0, vg1 and vg2 with the core's holds as their load
* Run by hand as: ngspice -b WRAPPER, where WRAPPER includes HEADER, CELLS and this deck and then sets the corner's .param vdd (prints name = value lines)

* Each bus carries the core's 0.49 pF hold and its two gate resistors into the varactor gates,
* which at these frequencies are the coupling capacitors to the tank (held at AC ground) and
* the varactors to vtune (held). The densities are in V/sqrt(Hz) at 1 MHz (_1mhz) and
* 10 MHz (_10mhz), the 11th and 21st points of the sweep.
.param vdd=1.2 vtune=0.6

* SUPPLIES
Vsupply vdd 0 {vdd} ac 1
Vbias_enable bias_en 0 {vdd}
Vtune vtune 0 {vtune}

* BIAS
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=0.3u ng=4 ; the loads of the other mirrors
Xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4

* CORE'S GATE NETWORK
Xhold0 vg0 0 cap_cmim w=18u l=18u
Xhold1 vg1 0 cap_cmim w=18u l=18u
Xhold2 vg2 0 cap_cmim w=18u l=18u
Rgate0 vg0 gate0 7.5k
Rgate1 vg1 gate1 7.5k
Rgate2 vg2 gate2 7.5k
Cgate0 gate0 0 74f
Cgate1 gate1 0 84f
Cgate2 gate2 0 108f
Xvaractor0 vtune gate0 vtune 0 sg13_lv_nmos w=3u l=0.5u ng=2 m=2 rfmode=1
Xvaractor1 vtune gate1 vtune 0 sg13_lv_nmos w=3.3u l=0.5u ng=2 m=2 rfmode=1
Xvaractor2 vtune gate2 vtune 0 sg13_lv_nmos w=5.8u l=0.5u ng=2 m=2 rfmode=1

.control
noise v(vg0) Vsupply dec 10 1e5 1e8 1
setplot noise1
let vg0_1mhz = onoise_spectrum[10]
let vg0_10mhz = onoise_spectrum[20]
let vg0_check_1mhz = frequency[10]
let vg0_check_10mhz = frequency[20]
print vg0_1mhz vg0_10mhz vg0_check_1mhz vg0_check_10mhz
destroy all

noise v(vg1) Vsupply dec 10 1e5 1e8 1
setplot noise1
let vg1_1mhz = onoise_spectrum[10]
let vg1_10mhz = onoise_spectrum[20]
let vg1_check_1mhz = frequency[10]
let vg1_check_10mhz = frequency[20]
print vg1_1mhz vg1_10mhz vg1_check_1mhz vg1_check_10mhz
destroy all

noise v(vg2) Vsupply dec 10 1e5 1e8 1
setplot noise1
let vg2_1mhz = onoise_spectrum[10]
let vg2_10mhz = onoise_spectrum[20]
let vg2_check_1mhz = frequency[10]
let vg2_check_10mhz = frequency[20]
print vg2_1mhz vg2_10mhz vg2_check_1mhz vg2_check_10mhz
destroy all

.endc

.end
