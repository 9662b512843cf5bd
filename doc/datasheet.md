# sarfwd datasheet

sarfwd is an integer-N charge-pump PLL in IHP SG13G2 that makes a 6.0 GHz differential clock from a 250 MHz reference for a die-to-die forwarded-clock link. A sample-and-hold after the passive loop filter, clocked from the falling reference edge, keeps pump ripple off the varactors. This release is a set of transistor schematics with a fitted loop model. Nothing is drawn yet, and the control logic is not written, so the band code, enables and preset are pins driven from outside.

Every figure below names the run that made it and says whether it comes from the schematic (with estimated wire loads) or from the model. The sign-off run is `signoff run signoff/sarfwd.toml` by .ci/run on a clean clone, called "sign-off run" here. Figures marked "hand run" come from a block's own check script at the typical corner and are not part of sign-off.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.2 V ±5% (1.14 to 1.26 V), sg13_lv devices only |
| Temperature | -40 to 125 °C |
| Reference | 250 MHz, duty cycle 40 to 60% |
| Output | 6.0 GHz differential, 100 fF per side |
| Corners signed off | typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives), fast (ff, 1.26 V, -40 °C, bcs passives) |

## Pins of the analog top (spice/sarfwd.spice)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ref | input | 250 MHz reference |
| bias_en | input | bias generator and pump on |
| vco_en | input | oscillator tail on |
| div_en | input | releases the ÷6 reset |
| pfd_en | input | releases the PFD reset |
| preset | input | sets C1, C2 and the hold node to VDD/2 through switched dividers, which draw about 0.8 mA only while it is high |
| trim1, trim0 | input | pump current: 00 310 µA, 01 340 µA, 10 370 µA (untrimmed), 11 400 µA at typical |
| b4 to b0 | input | band code, b0 the LSB, a set bit adds capacitance |
| clk_p, clk_n | output | 6.0 GHz CML clock |
| fb | output | divided clock, 250 MHz in lock |
| pe_flag | output | phase error beyond about ±0.6 ns |
| win_hi, win_lo | output | C1 above VH or below VL |
| vtune, c1 | probe | varactor control and integrating capacitor |

## Control sequence

The logic that will drive these pins is not written yet. The sequence it must follow, with the Bias step sized from the pump bench's preset case, is:

| Step | Duration | Pins |
|---|---|---|
| Bias | 64 reference cycles (256 ns) | bias_en and preset high. The slow corner's tail reaches 95% of its settled current about 205 ns after bias_en, and C1 is within 10 mV of vmid after @PRESET@ ns from 0 V or from VDD |
| Start | 16 cycles | vco_en, div_en |
| Band search | 5 × (16 + 256) cycles, 5.4 µs | band code set bit by bit from the MSB; a trial bit is kept when fb counts 256 or more in 256 reference cycles |
| Acquire | until lock, timeout 1024 cycles | preset low, pfd_en high |
| Lock | 64 cycles with pe_flag low | lock |
| Track | from Acquire on | win_hi or win_lo for 32 cycles steps the band code by one, then 256 cycles of hold-off |

## Loop

| Parameter | Value |
|---|---|
| N | 24 (÷2, ÷2, ÷6) |
| Icp | 370 µA untrimmed at typical, following VDD/R of rppd |
| R1, C1, C2, C_hold | 6.8 kΩ rppd, 40 pF (five cap_cmim plates), 1.5 pF, 0.5 pF cap_cmim |
| Tuning window | VL = VDD/3 to VH = 2VDD/3 |
| Sampling pulse | opens 0.27 ns after the falling reference edge, about 0.6 ns wide at typical |

The bandwidth and phase margin come from the sampled loop of model/loop.py, with the pump currents, filter and hold capacitances, sampling pulse and varactor load fitted at each corner from transistor runs in the model bench, and judged for every band that covers 5.85 to 6.15 GHz at its lowest and highest Kvco between VL and VH, at 40, 50 and 60% reference duty.

## Performance

@PERFORMANCE@

## Power by block

@POWER@

## Known limits of this release

@LIMITS@
