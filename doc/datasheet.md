# sarfwd datasheet

sarfwd is an integer-N charge-pump PLL in IHP SG13G2 that makes a 6.0 GHz differential clock from a 250 MHz reference for a die-to-die forwarded-clock link. A sample-and-hold after the passive loop filter, clocked from the falling reference edge, keeps pump ripple off the varactors. This release is a set of first-cut transistor schematics. Nothing is drawn yet, and the control logic is not written, so the band code, enables and preset are pins driven from outside.

Every figure below names the run that made it and comes from the schematic with estimated wire loads. The sign-off run is `signoff run signoff/sarfwd.toml` on a clean clone (CI), called "sign-off run" here. Block figures marked "hand run" come from a block's own check script at the typical corner and are not part of sign-off.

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
| preset | input | ties the filter and the hold node to vmid |
| trim1, trim0 | input | pump current: 00 240 µA, 01 270 µA, 10 300 µA (untrimmed), 11 330 µA |
| b4 to b0 | input | band code, b0 the LSB, a set bit adds capacitance |
| clk_p, clk_n | output | 6.0 GHz CML clock |
| fb | output | divided clock, 250 MHz in lock |
| pe_flag | output | phase error beyond about ±0.6 ns |
| win_hi, win_lo | output | C1 above VH or below VL |
| vtune, c1 | probe | varactor control and integrating capacitor |

## Loop

| Parameter | Value |
|---|---|
| N | 24 (÷2, ÷2, ÷6) |
| Icp | 300 µA untrimmed |
| R1, C1, C2, C_hold | 6.8 kΩ rppd, 40 pF, 1.5 pF, 0.5 pF cap_cmim |
| Tuning window | VL = VDD/3 to VH = 2VDD/3 |
| Sampling pulse | from the falling reference edge, about 0.6 ns |

## Performance

| Row | Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency in the window (GHz) | at most 5.85 | 5.499 | 5.323 | 5.667 | vco |
| range_high | highest frequency in the window (GHz) | at least 6.15 | 6.545 | 6.421 | 6.628 | vco |
| band_overlap | least overlap of adjacent bands (% of step) | at least 30 | 139.5 | 110.1 | 163.1 | vco |
| output_swing | least differential swing at the buffer (mV) | at least 300 | 532 | 390 | 649 | vco |
| device_stress (stretch) | largest thin-oxide voltage (V) | at most 1.32 | 1.257 | 1.192 | 1.312 | vco |
| reference_spur | spur from the tone on vtune (dBc) | at most -42 | -68.4 | -64.0 | -71.4 | pump |
| static_phase_error | worst of VL, vmid, VH (ps) | at most 150 | 15.8 | 29.4 | 19.8 | pump |
| static_phase_error_mismatch | 20 fixed-seed samples at typical (ps) | at most 150 | 14.4 to 38.3 | | | pump |
| lock_typical, lock_corners | residual offset, last 20 cycles (ps) | at most 150 | 5.2 | 13.1 | 10.9 | loop |
| lock_typical_ripple, lock_corners_ripple | peak-to-peak, last 20 cycles (ps) | at most 10 | 0.26 | 0.83 | 0.59 | loop |
| lock_typical_count, lock_corners_count | cycles per fb period, difference from 24 | 0 | 0 | 0 | 0 | cycles |
| lock_typical_correction, lock_corners_correction | C1 move against the starting error (mV) | at least 1 | 2.62 | 1.25 | 3.79 | cycles |
| power, power_corners (stretch) | supply power in lock (mW) | at most 30 | 11.3 | 8.5 | 15.0 | cycles |

Other figures of the same run:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Band step (MHz) | 31.5 | 36.0 | 26.9 | vco |
| Kvco over the covering bands, local slopes (MHz/V) | 164 to 217 | 177 to 229 | 132 to 203 | vco |
| Range margin below 5.85 / above 6.15 GHz (%) | 6.0 / 6.4 | 9.0 / 4.4 | 3.1 / 7.8 | vco |
| Lock code and vtune at 6.0 GHz | 14, 0.554 V | 10, 0.646 V | 19, 0.640 V | vco |
| Least tank amplitude over the covering bands (V) | 0.62 | 0.49 | 0.75 | vco |
| Least start-up gain gm·Rp over all codes | 3.77 | 2.80 (code 31) | 4.82 | vco |
| Up/down mismatch, worst of VL and VH (%) | 3.1 | 2.1 | 5.0 | pump |
| Sampling pulse start after the pump is off / width (ns) | 1.50 / 0.60 | 1.30 / 0.85 | 1.65 / 0.42 | pump |
| Settling from 300 ps to within 20 ps (ns) | 492 | 388 | 524 | loop |
| Ten-cycle run, phase error start / end (ps) | 50.0 / 34.6 | | | cycles |

## Power by block

The sign-off ten-cycle run gives the whole analog part in lock. The split below is from the blocks' hand runs at typical and is for orientation only.

| Block | Power (mW) | Source |
|---|---|---|
| vco_core | 2.25 | vco bench, sign-off run, typical |
| div2, both | about 3.0 | divider chain, hand run |
| cml2cmos, div6 | 0.25 | hand run |
| obuf | 4.65 | hand run at 6.15 GHz |
| cp | 0.57 | pump bench, sign-off run, typical |
| bias | 0.57 | bias check, hand run |
| window | 0.016 | hand run |

## Known limits of this release

- Kvco at the fast corner falls to about 132 MHz/V near VL on the covering bands, below the 160 MHz/V that the loop design assumes. The loop bandwidth rows are not judged yet, because the model bench is not built.
- device_stress is a stretch row. It is met on the schematic at every corner, with 1.312 V at the fast corner against 1.32 V. The extracted layout will move it.
- The start-up gain gm·Rp of the pair is at least 3.77 at typical and falls to 2.80 on code 31 at the slow corner, which lies outside 5.85 to 6.15 GHz.
- Random jitter and phase noise are not estimated yet. The simulations are noiseless.
- No block has been run at the temperature and supply crossings (slow and cold, fast and hot at low supply) through a kept bench.
