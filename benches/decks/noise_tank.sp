* Loaded tank at the lock code and vtune with the core's tail off, for its Q
* Run by hand as: ngspice -b HEADER CELLS benches/decks/noise_tank.sp (writes noise_tank.txt here)

* The core's enable is low, so the pair carries no current and the impedance across tp and tn
* near the carrier is the tank's own, with the varactors, the bank and the loads.
.param vdd=1.2 vtune=0.6 b0=0 b1=0 b2=0 b3=0 b4=0 start=5e9 stop=7e9 points=201

.options sparse

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Venable en 0 {vdd}
Vcore_enable core_en 0 0

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5 ; the pump's input diode

* TUNING AND BAND
Vtune vtune 0 {vtune}
Vband0 b0 0 {b0 * vdd}
Vband1 b1 0 {b1 * vdd}
Vband2 b2 0 {b2 * vdd}
Vband3 b3 0 {b3 * vdd}
Vband4 b4 0 {b4 * vdd}

* OSCILLATOR
Xcore vdd_core 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 core_en vco_core
Xcoil tp tn vdd_core coil
Xroute tp tn 0 tank_route

* LOADS
Xbuffer vdd_buffer 0 tp tn outp outn ib_obuf obuf
Cload_p outp 0 100f
Cload_n outn 0 100f
Xdivider vdd 0 tp tn half_p half_n ib_div1 div2
Xdivider_next vdd 0 half_p half_n quarter_p quarter_n ib_div2 div2
Cnext_p quarter_p 0 8f
Cnext_n quarter_n 0 8f

* DRIVE
Idrive tn tp dc 0 ac 1

.ac lin {points} {start} {stop}

.control
run
wrdata noise_tank.txt real(v(tp) - v(tn)) imag(v(tp) - v(tn))
.endc

.end
