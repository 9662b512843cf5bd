* Device noise of the oscillator at one bias point of its cycle, tank nodes held by sources
* Run by hand as: ngspice -b HEADER CELLS benches/decks/noise_osc.sp (writes noise_osc_*.raw here)

* tp and tn are the tank's voltages at one instant of the cycle. The noise is the current into
* each held node (out_p, out_n) and into both (out_sum), in A^2/Hz, at the carrier for the white
* sources and over the offsets for flicker.
.param vdd=1.2 vtune=0.6 b0=0 b1=0 b2=0 b3=0 b4=0 tp=1.2 tn=1.2
+ carrier=6e9 low_start=1e5 low_stop=1e8
.csparam carrier={carrier}
.csparam low_start={low_start}
.csparam low_stop={low_stop}

.options sparse

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Venable en 0 {vdd}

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

* HELD TANK NODES
Vhold_p held_p 0 {tp} ac 1
Vsense_p held_p tp 0
Vhold_n held_n 0 {tn}
Vsense_n held_n tn 0
Hcurrent_p out_p 0 Vsense_p 1
Hcurrent_n out_n 0 Vsense_n 1
Hcurrent_sum out_sum out_p Vsense_n 1

.control
set sqrnoise
set filetype=ascii
* Each analysis starts from an empty list of plots, so that its spectra are always noise1
foreach node out_p out_n out_sum
  destroy all
  noise v($node) Vhold_p lin 1 $&carrier $&carrier 1
  setplot noise1
  write noise_osc_{$node}_carrier.raw
  destroy all
  noise v($node) Vhold_p dec 2 $&low_start $&low_stop 1
  setplot noise1
  write noise_osc_{$node}_low.raw
end
.endc

.end
