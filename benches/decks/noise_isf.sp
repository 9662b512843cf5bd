* Impulse sensitivity of the oscillator: small charge kicks into tp at the lock code and vtune
* Run by hand as: ngspice -b HEADER CELLS benches/decks/noise_isf.sp (writes noise_isf.txt here)

.param vdd=1.2 vtune=0.6 b0=0 b1=0 b2=0 b3=0 b4=0
* A kick is a trapezoid of 2 ps edges and 2 ps top, 4 fC at 1 mA. The period holds six cycles
* and a 24th of one, so 24 kicks walk once round the cycle.
+ kick_current=1m kick_edge=2p kick_top=2p kick_start=3n kick_period=1.0069n
+ time_step=0.8333p stop_time=28n tank_kick=0.03

.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Venable en 0 {vdd}

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5 ; the pump's input diode

* TUNING AND BAND
* The hold capacitor and 200 Ohm of source resistance as in the vco bench
Vtune_source tune_source 0 {vtune}
Rtune tune_source vtune 200
Xhold vtune 0 cap_cmim w=18.2u l=18.2u
Vband0 b0 0 {b0 * vdd}
Vband1 b1 0 {b1 * vdd}
Vband2 b2 0 {b2 * vdd}
Vband3 b3 0 {b3 * vdd}
Vband4 b4 0 {b4 * vdd}

* OSCILLATOR
Xcore vdd_core 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en vco_core
Xcoil tp tn vdd_core coil
Xroute tp tn 0 tank_route

* LOADS
Xbuffer vdd_buffer 0 tp tn outp outn ib_obuf obuf
Cload_p outp 0 100f
Cload_n outn 0 100f
Xdivider vdd 0 tp tn half_p half_n ib_div1 div2
Xdivider_next vdd 0 half_p half_n quarter_p quarter_n ib_div2 div2
Cnext_p quarter_p 0 8f ; cml2cmos gates behind its coupling caps, and 20 um of wire
Cnext_n quarter_n 0 8f

* KICKS
Ikick 0 tp PULSE(0 {kick_current} {kick_start} {kick_edge} {kick_edge} {kick_top} {kick_period})

.ic v(tp)={vdd + tank_kick} v(tn)={vdd - tank_kick}
.tran {time_step} {stop_time} 0 {time_step}

.control
save v(tp) v(tn) i(Vdd_core)
run
wrdata noise_isf.txt v(tp) v(tn) i(Vdd_core)
.endc

.end
