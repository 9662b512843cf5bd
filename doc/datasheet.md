# sarfwd datasheet

sarfwd is an integer-N charge-pump PLL in IHP SG13G2 that makes a 6.0 GHz differential clock from a 250 MHz reference for a die-to-die forwarded-clock link. A sample-and-hold after the passive loop filter, clocked from the falling reference edge, keeps pump ripple off the varactors. This release is a set of transistor schematics, the control logic in SystemVerilog and a loop model fitted to the schematics. Nothing is drawn yet. The logic picks the band, brings the loop up and tracks drift, and it is verified as RTL closed around the fitted model.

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

## Control logic

The logic (rtl/sarfwd_ctrl.sv) drives the analog top's control pins. `ref` is a keyword of SystemVerilog, so its clock ports are ref_clk and fb_clk.

| Pin | Direction | Function |
|---|---|---|
| ref_clk | input | reference from refbuf |
| fb_clk | input | divided clock; the fb-domain counter is reset while div_en is low |
| rst_n | input | asynchronous reset, active low |
| pe_flag, win_hi, win_lo | input | from pwin and window, synchronised by two flip-flops |
| addr[3:0], wdata[7:0], we | input | register port, written on a rising ref_clk edge |
| rdata[7:0] | output | register read data, combinational from addr |
| band[4:0], bias_en, vco_en, div_en, pfd_en, preset, trim[1:0] | output | to the analog top |
| lock, cal_fail | output | status |

| Step | Duration | Pins |
|---|---|---|
| Bias | 64 reference cycles (256 ns) | bias_en and preset high. The slow corner's tail reaches 95% of its settled current about 205 ns after bias_en, and C1 is within 10 mV of vmid 98 ns after preset from 0 V or from VDD at the slow corner (pump bench, sign-off run) |
| Start | 16 cycles | vco_en, div_en |
| Band search | 5 trials of 16 + 256 cycles and the count's return, 1112 ns each | band code set bit by bit from the MSB, a trial bit kept when fb counts 256 or more in 256 reference cycles |
| Acquire | until lock, time-out 1024 cycles | preset low, pfd_en high; tracking after a 256-cycle hold-off |
| Lock | 64 cycles with pe_flag low | lock |
| Track | in Acquire and Lock | win_hi or win_lo for 32 cycles steps the band code by one, then 256 cycles of hold-off |

Lock is lost after 32 cycles of pe_flag, or when a 256-cycle count is more than 2 from 256. The logic then restarts through Bias when auto_restart is set, and otherwise returns to Acquire. A band code at 0 with win_hi, or at 31 with win_lo, for 64 cycles raises cal_fail, and so does the Acquire time-out without auto_restart.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] auto_restart, [2] band_override, [3] track_enable, [5:4] trim | 0x28 |
| 1 | BAND_VALUE | [4:0] start code with band_override | 0x10 |
| 2 | STATUS (read only) | [2:0] state (0 idle, 1 bias, 2 start, 3 search, 4 acquire, 5 locked, 6 fail), [3] lock, [4] cal_fail | 0x00 |
| 3 | BAND (read only) | [4:0] band code | 0x00 |
| 4 | COUNT_LOW (read only) | last fb count [7:0] | 0x00 |
| 5 | COUNT_HIGH (read only) | last fb count [9:8] in [1:0] | 0x00 |

Cold start in the model fitted at each corner, from 0 V (start bench, sign-off run), from the CONTROL write with enable to the lock flag. The search can end a code away from the one nearest vmid, because one count in 256 is about 0.8 of a band step, and the loop then locks nearer a window edge:

| Corner | Lock time (µs) | Search end code | Lock vtune (V) |
|---|---|---|---|
| typical | 6.14 | 15 | 0.727 |
| slow | 6.14 | 9 | 0.443 |
| fast | 6.31 | 20 | 0.728 |

## Loop

| Parameter | Value |
|---|---|
| N | 24 (÷2, ÷2, ÷6) |
| Icp | 370 µA untrimmed at typical, following VDD/R of rppd |
| R1, C1, C2, C_hold | 6.8 kΩ rppd, 40 pF (five cap_cmim plates), 1.5 pF, 0.5 pF cap_cmim |
| Tuning window | VL = VDD/3 to VH = 2VDD/3 |
| Sampling pulse | opens 0.27 ns after the falling reference edge and lasts 0.59 ns at typical (0.85 ns at slow) |

The bandwidth and phase margin come from the sampled loop of model/loop.py, with the pump currents, filter and hold capacitances, sampling pulse and varactor load fitted at each corner from transistor runs in the model bench, and judged for every band that covers 5.85 to 6.15 GHz at its lowest and highest Kvco between VL and VH, at 40, 50 and 60% reference duty.

## Performance

All rows come from the sign-off run on the schematic with estimated wire loads. Margin is the distance from the limit at the worst corner, as a share of the limit.

| Row | Limit | Typical | Slow | Fast | Margin | Run | Netlist |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 5.85 | 5.495 | 5.321 | 5.673 | 3.0% (fast) | vco bench | schematic |
| range_high (GHz) | at least 6.15 | 6.543 | 6.405 | 6.657 | 4.1% (slow) | vco bench | schematic |
| band_overlap (% of step) | at least 30 | 120.1 | 91.4 | 150.6 | 61 points (slow) | vco bench | schematic |
| output_swing (mV) | at least 300 | 527 | 403 | 635 | 34% (slow) | vco bench | schematic |
| loop_bandwidth (MHz) | 3.0 to 5.5 | 3.51 to 4.84 | 3.29 to 4.61 | 3.64 to 4.89 | 9.7% above 3.0 (slow), 11.1% below 5.5 (fast) | model bench | model fitted to the schematic |
| phase_margin (deg) | at least 50 | 58.9 | 58.7 | 57.6 | 7.6 deg (fast) | model bench | model fitted to the schematic |
| reference_spur (dBc) | at most -42 | -69.0 | -65.2 | -72.3 | 23 dB (slow) | pump bench | schematic, oscillator as its fitted Kvco |
| static_phase_error (ps) | at most 150 | 17.2 | 24.2 | 20.6 | 84% (slow) | pump bench | schematic |
| static_phase_error_mismatch (ps) | at most 150 | 13.7 to 35.1 (20 samples) | | | 77% | pump bench | schematic |
| lock_typical, lock_corners (ps) | at most 150 | 8.4 | 8.2 | 11.5 | 92% (fast) | loop bench, settling run | schematic around the fitted oscillator and dividers |
| lock ripple (ps) | at most 10 | 0.44 | 1.68 | 0.27 | 83% (slow) | loop bench, settling run | as above |
| model_agreement (%) | at most 20 | 6.5 | 12.9 | 6.6 | 7.1 points (slow) | loop bench | model against the settling run |
| lock count (cycles from 24) | 0 | 0 | 0 | 0 | | cycles bench | schematic |
| lock correction (mV) | at least 1 | 3.46 | 2.09 | 4.95 | 109% (slow) | cycles bench | schematic |
| power (mW) | at most 30 | 11.5 | 9.0 | 14.6 | 62% (typical, where it binds) | cycles bench | schematic |
| device_stress, stretch (V) | at most 1.32 | 1.259 | 1.201 | 1.314 | 0.5% (fast) | vco bench | schematic |
| lock_time (µs) | at most 10 | 6.14 | 6.14 (stretch) | 6.31 (stretch) | 37% (typical, where it binds) | start bench | model fitted to the schematic, with the logic |
| drift slips, searches, lock drops | 0 | 0, 0, 0 | | | | drift bench, 200 µs from 125 to -40 °C | model fitted at typical, with the logic |
| drift_band_steps, stretch | at least 1 | 1 | not measured | not measured | | drift bench | as above |
| logic_bench (failed checks) | 0 | 0 | | | | logic bench, eleven cases | RTL around the model fitted at typical |
| logic_cases | at least 5 | 11 | | | | logic bench | as above |
| logic_reset (unknown outputs) | 0 | 0 | | | | reset bench | RTL in Icarus |
| jitter, logic timing and routing | | | | | not built | | |

The bandwidth and phase margin are judged for every covering band (codes 9 to 20 at typical, 5 to 14 at slow and 14 to 26 at fast) at the lowest and highest Kvco between VL and VH, and at 40, 50 and 60% reference duty. The model bench takes Kvco from the fitted bank: the cubic through the lock code's curve, scaled to each code by the fit of codes 0, 16 and 31 at VL, vmid and VH, which misses no measured point inside the window by more than 1.8 MHz. Its Kvco spans 155 to 199 MHz/V over the covering bands at typical, against 160 to 199 MHz/V from the vco bench's own cubic of each band, and at VL and VH it lies within 4% of those cubics. The worst stress at fast is a bank switch's gate against its switch node. With vtune at the pump's limits (0.05 V and VDD - 0.05 V) the varactors see at most 1.302 V. Random jitter and phase noise are not estimated yet, and no figure here is a jitter figure.

## Power by block

At typical, in lock, from the sign-off run. The vco bench gives the core and the output buffer on supplies of their own, the model bench gives the divider chain by stage, and the pump bench gives the pump idle at vmid. The rest (bias, window, reference buffer, PFD, phase window, sample-and-hold) is the cycles bench's total less these, and is not split further.

| Block | Power (mW) | Run |
|---|---|---|
| vco_core | 2.26 | vco bench, the largest over the covering bands |
| obuf | 4.54 | vco bench |
| div2, first (6 GHz) | 1.58 | model bench, divider chain at 6.0 GHz and the lock code's amplitude |
| div2, second (3 GHz) | 1.40 | model bench |
| cml2cmos | 0.21 | model bench |
| div6 | 0.08 | model bench |
| cp | 0.65 | pump bench, idle at vmid |
| the rest | 0.77 | cycles bench total (11.49) less the above |

The logic's power is not known yet, because it has not been through the flow.

Area is not known yet, because nothing is drawn.

## Known limits of this release

- At the crossings of the specification's ranges the loop bandwidth leaves 3.0 to 5.5 MHz (2.70 MHz with ss devices and bcs passives, 5.89 MHz with ff devices and wcs passives), because the tail reference balances only corners where process and passives move together (doc/notes/crossings-loop-bandwidth.md). The three signed-off corners meet it.
- At the slow corner with 60% reference duty the sampling pulse ends 0.37 ns before the next rising edge. The sampled model takes the pulse where it is measured.
- The range margin at the fast corner's low end is 3.0%, and the layout's extraction will move the range down by a few percent.
- The start-up gain gm·Rp of the pair is 3.06 at the slow corner, close to the design target of 3.
- Random jitter and phase noise are not estimated yet. The simulations are noiseless.
- The drift ramp is run at the typical process and supply only, where the specification binds it. The stretch row of bank steps at slow and fast is not measured.
- The logic has not been through the OpenROAD flow, so its timing at the slow and fast corners is not known.
- At the start of Acquire the loop pulls in from a free-running phase, and C1 swings out of the window for tens of cycles. Tracking therefore waits 256 cycles first (doc/notes/acquire-bank-step.md).
- The logic's Bias step of 64 cycles comes from the pump bench's preset case at the slow corner.
