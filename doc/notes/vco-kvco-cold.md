# Varactor gate biases over the temperature range

The three varactor gate biases come from generators of their own in the bias block, and the string keeps only vl, vmid and vh.

- vg2 is vmid plus the Vgs of an NMOS diode (2.4/3 um) run near its zero-temperature-coefficient current. An amplifier holds the diode's source at vmid through a PMOS source, and a sink of half a reference unit sets the diode's current. vg2 reaches the core through 30 kOhm into the core's 0.49 pF hold capacitor.
- vg1 and vg0 divide two reference units over 8 and 26 kOhm of rppd behind a cascode, so they keep the string's 17/24 and 13/24 of VDD.
- A detector pulls that divider down at ff and 125 C alone. An NMOS (1/1 um) with its gate at tap 6 (VDD/4) runs in weak inversion against a quarter unit (3.1 uA). Its current is 0.5 uA at typical and -40 C, 1.3 uA at 27 C, 2.5 uA at 125 C and 4.4 uA at ff and 125 C, so only the last outruns the quarter unit. The excess, mirrored 1.9 times, is drawn from vg1.

DC operating points of the bias block alone (schematic, bcs passives at ff and wcs at ss, 0.49 pF on each gate pin):

| Point | vg0 (V) | vg1 (V) | vg2 (V) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.649 | 0.849 | 1.112 |
| ss, 1.14 V, 125 C | 0.615 | 0.803 | 1.087 |
| ff, 1.26 V, -40 C | 0.683 | 0.893 | 1.125 |
| tt, 1.2 V, -40 C | 0.650 | 0.849 | 1.115 |
| ss, 1.14 V, -40 C | 0.616 | 0.805 | 1.103 |
| tt, 1.2 V, 125 C | 0.647 | 0.845 | 1.107 |
| ff, 1.26 V, 125 C | 0.642 | 0.839 | 1.127 |
| tt, 1.26 V, -40 C | 0.682 | 0.892 | 1.154 |
| ss, 1.26 V, -40 C | 0.682 | 0.892 | 1.184 |

With en low, vg0 and vg1 sit at 0 V and vg2 rests at 0.3 to 0.45 V on leakage. A transient of the block alone from a 0 V supply, with en rising at 1 us and 0.49 pF on each gate pin, puts every vg node within 5 mV of its final value 110 to 210 ns after en at typical, at ff at both ends of temperature and at ss and -40 C, and 255 ns after it at ss, 1.14 V and 125 C. That is inside the Bias step's 64 reference cycles (256 ns) but only just, and it is vbp's own settling that sets it. A 20 uA, 2 ns kick into the vg2 pin and a 5 uA, 50 ns pull on the diode's node recover without ringing at those five points.

## What failed

At ss, 1.14 V and -40 C the top slice's C-V step sits below VH, and Kvco falls towards VH (168.7 to 115.9 MHz/V at code 5 in the model bench's bank fit, cold_before_model_slow_m40). At ff, 1.26 V and 125 C with bcs passives every step sits high and Kvco rises across the window (102.3 to 135.1 MHz/V at code 23, cold_before_model_fast_125). Within one code the bandwidth then spans more than the limits allow.

## Top gate bias

vg2 at tap 22 followed VDD alone. A bias that keeps the top step at VH in the cold has to rise with the threshold, but the gate stress bounds vg2 near 1.16 V at 1.26 V. The diode near its zero-temperature-coefficient current gives the most vg2 at ss and the least at ff, and hardly moves with temperature. Its source sits at vmid, so it was sized from a sweep with the source at 0.6 V, where at L 3 um that current is 3.0 uA/um and Vgs is 0.523 V at -40, 27 and 125 C (0.565 V at ss, 0.477 V at ff). The PMOS source has no cascode because it keeps only 30 to 70 mV at 1.14 V. The amplifier drives its gate low enough to carry the diode's current in triode there, so vg2 still reaches 1.103 V at ss, 1.14 V and -40 C.

The diode's width sets vg2. We kept 2.4 um after these three:

| Diode width | vg2 at tt, 1.2 V (V) | Finding | Run |
|---|---|---|---|
| 2.2 um | 1.123 | device_stress 1.319 V at tt, 1.26 V, -40 C | cold_vg2_vco_typical_m40_1p26 |
| 2.3 um | 1.118 | bandwidth 2.995 MHz at ss, -40 C, device_stress 1.345 V at ss, 1.26 V, -40 C | cold_final_model_slow_m40, cold_final_vco_slow_m40_1.26 |
| 2.9 um | 1.088 | bank fit stops at ff, 125 C, bandwidth 2.83 MHz at ss, -40 C | cold_w29_model_fast_125, cold_w29_model_slow_m40 |

With vg2 alone changed (2.3 um, vg0 and vg1 still at the taps) the model bench gave 3.00 to 3.78 MHz at ss, -40 C (cold_vg2_model_slow_-40), and Kvco became flat within every code there (131.1 and 133.4 MHz/V at VL and VH of code 14). Fast at 125 C stayed at 2.71 MHz (cold_vg2_model_fast_125).

## Lower gate biases

We first forced vg0 and vg1 with ideal sources in a scratch copy of the vco bench's transient deck and read Kvco from each code's cubic. These are hand runs on the extracted core (SARFWD_EXTRACTED=1) with vg2 from its generator at 2.2 or 2.3 um:

| Point | Forced vg0, vg1 (V) | Least and largest Kvco (MHz/V) |
|---|---|---|
| ff, 1.26 V, 125 C | 0.68, 0.89 (the taps) | 120, 149 (c11); 103, 129 (c23) |
| | 0.64, 0.86 | 132, 136 (c11); 115, 118 (c23) |
| | 0.60, 0.76 | 108, 149 (c11); 90, 136 (c23) |
| ss, 1.14 V, -40 C | 0.62, 0.81 (the taps) | 142, 157 (c5); 127, 144 (c14) |
| | 0.66, 0.85 | 141, 178 (c5); 142, 147 (c14) |
| tt, 1.2 V, 125 C | 0.65, 0.85 (the taps) | 143, 149 (c9); 123, 127 (c20) |
| | 0.62, 0.82 | 134, 151 (c9); 115, 131 (c20) |
| ff, 1.26 V, -40 C | 0.68, 0.89 (the taps) | 141, 156 (c14); 124, 134 (c26) |
| | 0.64, 0.85 | 136, 147 (c14); 115, 129 (c26) |

These slopes asked for biases that follow the threshold, so we built that first. vg0 was the middle of a divider over a diode at 2 uA/um and vg1 the same over a diode near its zero-temperature-coefficient current (vg0 +52, -30 and -52 mV and vg1 +36, -3 and -22 mV at ss and -40 C, tt and 125 C, ff and 125 C). The model bench took every point down but one:

| Point | vg2 alone (MHz) | vg0 and vg1 following the threshold (MHz) |
|---|---|---|
| ss, 1.14 V, -40 C | 3.00 to 3.78 | 2.92 to 4.39 (cold_b_model_slow_-40) |
| tt, 1.2 V, 125 C | 3.05 to 4.00 | 2.93 to 3.92 (cold_b_model_typical_125) |
| ff, 1.26 V, 125 C | 2.71 to 4.24 | 2.78 to 4.11 (cold_b_model_fast_125) |

The model bench takes Kvco from the bank fit, which is close to linear across the window, and judges each code at its least and largest Kvco with the pump's delivered current at that vtune. With vg2 alone, ss at -40 C and tt at 125 C are already flat. A higher vg0 there raises Kvco at VL, so the least Kvco moves to VH, where the pump delivers about 3% less, and the least bandwidth falls. At tt and 125 C a lower vg1 tilts the window the other way. Only ff at 125 C wants lower biases, and vg1 matters most there. Forced in the model bench, with vg2 at 2.3 um:

| vg0, vg1 at ff, 1.26 V, 125 C (V) | Bandwidth (MHz) | Run |
|---|---|---|
| 0.63, 0.84 | 3.04 to 3.74 | cold_try1_model_fast_125 |
| 0.65, 0.84 | 3.02 to 3.80 | cold_try2_model_fast_125 |
| 0.63, 0.86 | 2.96 to 3.86 | cold_try3_model_fast_125 |

So the lower biases keep their ratios, and the detector takes them down by 54 and 41 mV (vg1, vg0) at ff and 125 C, by 5 and 3 mV at tt and 125 C, and not at all elsewhere.

## Result

Every figure below is from `signoff sim signoff/sarfwd.toml BENCH --corner C --at temp=T` (run folders under /work/runs, named in the tables) on the extracted core (make pex, capacitance only) with the schematic blocks around it, outside CI. Before is main at e0c9f55, after is the design above. Bandwidth is the model bench's bw_mhz, least and largest over every covering band, Kvco extreme and duty.

| Point | Before (MHz) | After (MHz) | Least phase margin after (deg) | Runs |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 3.27 to 4.69 | 3.246 to 4.253 | 58.0 | cold_before2_model_typical_27, cold_w24_model_typical_27 |
| ss, 1.14 V, 125 C, wcs | 3.10 to 4.45 | 3.117 to 3.763 | 58.1 | cold_before2_model_slow_125, cold_w24_model_slow_125 |
| ff, 1.26 V, -40 C, bcs | 3.37 to 4.62 | 3.438 to 4.744 | 57.9 | cold_before2_model_fast_m40, cold_w24_model_fast_m40 |
| tt, 1.2 V, -40 C | 3.10 to 4.88 | 3.165 to 4.389 | 57.4 | cold_before2_model_typical_m40, cold_w24_model_typical_m40 |
| ss, 1.14 V, -40 C, wcs | 2.30 to 4.78 | 3.018 to 3.996 | 52.4 | cold_before_model_slow_m40, cold_w24_model_slow_m40 |
| tt, 1.2 V, 125 C | 3.01 to 4.33 | 3.057 to 4.034 | 58.3 | cold_before2_model_typical_125, cold_w24_model_typical_125 |
| ff, 1.26 V, 125 C, bcs | 2.68 to 4.45 | 3.010 to 3.826 | 57.3 | cold_before_model_fast_125, cold_w24_model_fast_125 |

The model runs at ss and -40 C, tt and 125 C and ff and 125 C were made from a copy of the worktree whose netlists equal this commit's. The vco bench after the change:

| Point | range_low, range_high (GHz) | band_overlap (%) | output_swing (mV) | device_stress (V) | Kvco chord (MHz/V) | Run |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 5.4646, 6.4830 | 72.2 | 533.0 | 1.266 | 134.2 to 156.3 | cold_w24_vco_typical_27 |
| ss, 1.14 V, 125 C, wcs | 5.2952, 6.3615 | 44.3 | 407.2 | 1.234 | 132.2 to 153.4 | cold_w24_vco_slow_125 |
| ff, 1.26 V, -40 C, bcs | 5.6350, 6.5857 | 83.9 | 637.5 | 1.297 | 135.8 to 157.5 | cold_w24_vco_fast_m40 |
| tt, 1.2 V, -40 C | 5.4659, 6.4946 | 71.9 | 539.3 | 1.267 | 133.0 to 159.5 | cold_w24_vco_typical_m40 |
| ss, 1.14 V, -40 C, wcs | 5.3065, 6.3874 | 41.8 | 448.8 | 1.254 | 130.9 to 150.1 | cold_w24_vco_slow_m40 |
| tt, 1.2 V, 125 C | 5.4541, 6.4541 | 70.1 | 495.7 | 1.262 | 130.0 to 151.8 | cold_w24_vco_typical_125 |
| ff, 1.26 V, 125 C, bcs | 5.6175, 6.5369 | 59.7 | 574.5 | 1.291 | 116.4 to 134.8 | cold_w24_vco_fast_125 |
| tt, 1.26 V, -40 C | 5.4647, 6.4932 | 78.8 | 585.1 | 1.309 | 132.9 to 157.1 | cold_w24_vco_typical_m40_1.26 |
| ss, 1.26 V, -40 C, wcs | 5.3042, 6.3913 | 54.9 | 536.8 | 1.340 | 127.8 to 151.2 | cold_w24_vco_slow_m40_1.26 |

Every bandwidth now lies inside 3.0 to 5.5 MHz and every vco row is met at the seven points and at tt, 1.26 V and -40 C. The least bandwidth rises or stays within 1% at every point, and the largest falls at every point but ff and -40 C, because each code's window is flatter. device_stress at tt, 1.26 V and -40 C (1.309 V) keeps the least margin, and band_overlap is least at ss and -40 C (41.8%).

Main has since moved the pump's mirror to vbt (commit 625d74e), so that Icp follows the tail diode's Vgs. A copy of this commit with that one line and main's model/cosim_deck.py gave these model bench figures (runs cold_merge_model_CORNER_TEMP):

| Point | Bandwidth (MHz) | Least phase margin (deg) |
|---|---|---|
| tt, 1.2 V, 27 C | 3.255 to 4.265 | 58.0 |
| ss, 1.14 V, 125 C, wcs | 3.559 to 4.231 | 57.1 |
| ff, 1.26 V, -40 C, bcs | 3.077 to 4.213 | 57.5 |
| tt, 1.2 V, -40 C | 3.056 to 4.233 | 57.7 |
| ss, 1.14 V, -40 C, wcs | 3.181 to 4.202 | 51.8 |
| tt, 1.2 V, 125 C | 3.233 to 4.297 | 58.0 |
| ff, 1.26 V, 125 C, bcs | 3.015 to 3.833 | 57.4 |

## Open

- The least bandwidth lies within 2% of 3.0 MHz at ss and -40 C, at tt and 125 C and at ff and 125 C. Kvco is flat within each code at those points, so no gate bias moves them further, and vg2 is bounded by the gate stress. The bandwidth's spread now fits the limits at every point (the largest ratio is 1.39 at tt and -40 C), but its geometric centre lies 8 to 17% below that of 3.0 to 5.5 MHz everywhere except at ff and -40 C. The model bench's own figures with every pump gain scaled by 1.2 span 3.60 to 5.71 MHz over the seven points, so with this commit's pump a loop gain raised by about 8% would place all of them with margin. R1 was then raised by 10% (doc/notes/loop-temperature-range.md).
- vg2 reaches 1.184 V at ss, 1.26 V and -40 C, and device_stress there is 1.340 V (cold_w24_vco_slow_m40_1.26) against 1.309 V with vg2 at tap 22 (cold_before_vco_slow_m40_1.26, main's bias block after 625d74e, whose gate taps equal e0c9f55's). That point is neither a signed-off corner nor a crossing, but it lies inside the specification's ranges. A wider diode (2.9 um) keeps vg2 within 1.165 V there but stops the bank fit at ff and 125 C.
- The detector's knee rests on the difference between a weak-inversion current and a quarter unit, with 20% between typical and the knee at 125 C. It has not been run with mismatch or at the crossings of benches/crossings.py.
- The vg pins' source resistance rose from about 15 kOhm at the taps to 26 kOhm (vg0), 34 kOhm (vg1) and 30 kOhm (vg2), so the gates relax from a tuning step in 13 to 17 ns against about 7 ns. vg2 also rises by 36 to 50 mV when the tank starts at VL and returns over 20 to 30 ns, longer than the vco and model benches wait before they read the oscillator (doc/notes/vco-gate-bias-settling.md).
