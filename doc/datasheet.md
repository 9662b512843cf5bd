# sarfwd datasheet

sarfwd is an integer-N charge-pump PLL in IHP SG13G2 that makes a 6.0 GHz differential clock from a 250 MHz reference for a die-to-die forwarded-clock link. A sample-and-hold after the passive loop filter, clocked from the falling reference edge, keeps pump ripple off the varactors. This release is a set of transistor schematics with the oscillator core drawn and extracted, the control logic in SystemVerilog, placed and routed through the kit's OpenROAD flow, and a loop model fitted to the transistor runs. The logic picks the band, brings the loop up and tracks drift, and it is verified as RTL closed around the fitted model.

Every figure below names the run that made it and says whether it comes from the extracted core, the schematic (with estimated wire loads) or the model. The oscillator core is always its extraction from the layout (capacitance only), and the other blocks are schematics. The sign-off run is `signoff run signoff/sarfwd.toml` by .ci/run on a clean clone of commit b22fbcf, called "sign-off run" here, and the core's own run is `signoff run signoff/vco_core.toml` in the same job. Figures marked "hand run" come from a block's own check script at the typical corner and are not part of sign-off.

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
| trim1, trim0 | input | pump current: 00 300 µA, 01 325 µA, 10 350 µA (untrimmed), 11 375 µA at typical, by design (the model bench measures 355 µA up and 354 µA down untrimmed, and a delivered gain of 358 and 335 µA per unit of phase error) |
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
| Bias | 64 reference cycles (256 ns) | bias_en and preset high. At the slow corner the tail is at its settled current at the end of the step, and C1 is within 10 mV of vmid 91 ns after preset from 0 V or from VDD (pump bench, sign-off run) |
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

Cold start in the model fitted at each corner, from 0 V (model bench, sign-off run), from the CONTROL write with enable to the lock flag. The search can end a code away from the one nearest vmid, because one count in 256 is about 0.8 of a band step, and the loop then locks nearer a window edge:

| Corner | Lock time (µs) | Search end code | Lock vtune (V) |
|---|---|---|---|
| typical | 6.33 | 13 | 0.620 |
| slow | 6.14 | 9 | 0.653 |
| fast | 6.21 | 18 | 0.648 |

## Loop

| Parameter | Value |
|---|---|
| N | 24 (÷2, ÷2, ÷6) |
| Icp | 350 µA untrimmed at typical. The pump's input mirrors the oscillator tail's reference, a diode's Vgs across rppd, so Icp·R1 follows that Vgs and a ratio of two rppd resistors, and rises where the tail runs high and Kvco low. The pump delivers 0.87 to 1.03 of it per unit of phase error from 25 to 200 ps over the three corners |
| R1, C1, C2, C_hold | 8.53 kΩ rppd, 40 pF (five cap_cmim plates), 1.1 pF, 0.5 pF cap_cmim; the hold switch is an NMOS of 96 µm and a PMOS of 192 µm, both gates driven alike by inv_16, so that one pulse removes at least 84% of a step between filter and hold from VL to VH at ss, 1.14 V and -40 °C |
| Tuning window | VL = VDD/3 to VH = 2VDD/3 |
| Sampling pulse | opens 0.30 ns after the falling reference edge and lasts 0.62 ns at typical, and opens after 0.41 ns and lasts 0.89 ns at slow |

The bandwidth and phase margin come from the sampled loop of model/loop.py, with the pump's delivered charge per unit of phase error, the filter and hold capacitances, sampling pulse and varactor load fitted at each corner from transistor runs in the model bench, and judged for every band that covers 5.85 to 6.15 GHz at its lowest and highest Kvco between VL and VH, at 40, 50 and 60% reference duty.

## Performance

The vco, pump and cycles rows come from transistor runs with the core extracted and the other blocks as schematics, and the model rows from the model fitted to such runs at each corner. Margin is the distance from the limit at the worst corner, as a share of the limit.

| Row | Limit | Typical | Slow | Fast | Margin | Run | Netlist |
|---|---|---|---|---|---|---|---|
| core_range (%) | at least 0 | 5.50 | 3.49 | 3.61 | 3.49 points (slow) | core bench, the core's own run | extracted core with the coil model, route load, bias, buffer and first divider |
| core_range_margin, stretch (%) | at least 3 | 5.50 | 3.49 | 3.61 | 0.49 points (slow) | core bench | as above |
| range_low (GHz) | at most 5.85 | 5.467 | 5.297 | 5.637 | 3.6% (fast) | vco bench | extracted core, schematic buffer, dividers and bias |
| range_high (GHz) | at least 6.15 | 6.490 | 6.367 | 6.595 | 3.5% (slow) | vco bench | as above |
| band_overlap (% of step) | at least 30 | 80.9 | 48.8 | 125.5 | 18.8 points (slow) | vco bench | as above |
| output_swing (mV) | at least 300 | 533 | 407 | 638 | 36% (slow) | vco bench | as above |
| loop_bandwidth (MHz) | 3.0 to 5.5 | 3.48 to 4.80 | 3.86 to 4.62 | 3.28 to 4.84 | 9.3% above 3.0 (fast), 11.9% below 5.5 (fast) | model bench | model fitted to the extracted core and the schematic blocks |
| loop_bandwidth_cold (MHz), -40 °C | 3.0 to 5.5 | 3.27 to 4.76 | 3.35 to 4.46 | | 9.0% above 3.0 (typical), 13.4% below 5.5 (typical) | model bench at -40 °C | as above |
| loop_bandwidth_hot (MHz), 125 °C | 3.0 to 5.5 | 3.47 to 4.75 | | 3.30 to 4.42 | 10.1% above 3.0 (fast), 13.6% below 5.5 (typical) | model bench at 125 °C | as above |
| phase_margin (deg) | at least 50 | 54.8 | 53.8 | 55.3 | 3.8 deg (slow) | model bench | as above |
| phase_margin_cold (deg), -40 °C | at least 50 | 55.1 | 54.1 | | 4.1 deg (slow) | model bench at -40 °C | as above |
| phase_margin_hot (deg), 125 °C | at least 50 | 54.6 | | 55.4 | 4.6 deg (typical) | model bench at 125 °C | as above |
| reference_spur (dBc) | at most -42 | -64.6 | -64.1 | -66.1 | 22.1 dB (slow) | pump bench | schematic pump and filter, extracted core for Kvco |
| static_phase_error (ps) | at most 150 | 22.3 | 31.2 | 28.5 | 79% (slow) | pump bench | as above |
| static_phase_error_mismatch (ps) | at most 150 | 8.9 to 34.8 (20 samples) | | | 77% | pump bench | as above |
| sample_after_pump (ns) | at least 0.2 | 1.151 | 0.964 | 1.279 | 0.76 ns (slow, 40% duty) | timing bench, least over four locked cycles at each of 40, 50 and 60% duty | schematic reference buffer, PFD, pump, filter, hold and bias, extracted core as the hold's load |
| sample_before_edge (ns) | at least 0.2 | 0.679 | 0.300 | 0.937 | 0.10 ns (slow, 60% duty) | timing bench | as above |
| lock_typical, lock_corners (ps) | at most 150 | 20.4 | 10.2 | 31.3 | 79% (fast) | loop bench, settling run | schematic blocks around the oscillator and dividers fitted to the extracted core |
| lock ripple (ps) | at most 10 | 1.09 | 0.84 | 0.67 | 89% (typical) | loop bench, settling run | as above |
| model_agreement, behavioural / sampled (%) | at most 20 | 3.6 / 7.5 | 10.0 / 13.1 | 1.3 / 12.0 | 6.9 points (slow, sampled) | loop bench | each model against the settling run |
| loop_bandwidth_settling, stretch (MHz) | 3.0 to 5.5 | 4.30 | 3.88 | 4.34 | 0.88 above 3.0 (slow), 1.16 below 5.5 (fast) | loop bench | loop.py with one gain factor fitted to the settling run |
| lock count (cycles from 24) | 0 | 0 | 0 | 0 | | cycles bench | extracted core, every other block schematic |
| lock correction (mV) | at least 1 | 3.31 | 1.65 | 4.67 | 65% (slow) | cycles bench | as above |
| power (mW) | at most 30 | 12.3 | 9.8 | 15.5 | 59% (typical, where it binds) | cycles bench | as above, the analog top without the logic |
| device_stress, stretch (V) | at most 1.32 | 1.238 | 1.176 | 1.297 | 1.7% (fast) | vco bench | extracted core, schematic buffer |
| lock_time (µs) | at most 10 | 6.33 | 6.14 (stretch) | 6.20 (stretch) | 37% (typical, where it binds) | model bench, cold start | model fitted at the corner, with the logic |
| drift slips, searches, lock drops | 0 | 0, 0, 0 | | | | drift bench, 200 µs from 125 to -40 °C | model fitted at typical, with the logic |
| drift_band_steps, stretch | at least 1 | 1 | | | | drift bench | as above |
| logic_bench (failed checks) | 0 | 0 | | | | logic bench, eleven cases | RTL around the model fitted at typical |
| logic_cases | at least 5 | 11 | | | | logic bench | as above |
| logic_reset (unknown outputs) | 0 | 0 | | | | reset bench | RTL in Icarus |
| logic_setup_slack (ns) | at least 0 | 0.124 | | | 0.124 ns (slow Liberty) | flow bench | routed logic, slow and fast Liberty each alone, 5% derate, 300 MHz |
| logic_hold_slack (ns) | at least 0 | 0.125 | | | 0.125 ns (fast Liberty) | flow bench | as above |
| logic_route (violations) | 0 | 0 | | | | flow bench | routed logic |
| jitter (ps rms, 100 kHz to 100 MHz) | at most 1.5 (stretch 1.2) | | 0.3781 | | 75% (slow, where it binds) | noise bench | estimate from impulse sensitivities and .noise, extracted core and schematic blocks, through the sampled loop |

The bandwidth and phase margin are judged for every covering band (codes 8 to 19 at typical, 4 to 13 at slow and 12 to 24 at fast) at the lowest and highest Kvco between VL and VH, and at 40, 50 and 60% reference duty, at the three corners and at the four temperature ends (typical at -40 and 125 °C, slow at -40 °C, fast at 125 °C). The model bench takes Kvco from the fitted bank: the cubic through the lock code's curve, scaled to each code by the fit of codes 0, 8, 16, 24 and 31 at VL, vmid and VH with weights of their own for bits 4 and 3 and a swing that bends with the code, which misses no measured point inside the window by more than 2.17 MHz at any of the seven points. Its Kvco spans 130 to 171 MHz/V over the covering bands at typical, 139 to 162 at slow and 127 to 179 at fast. The gate buses hold still within the oscillator runs behind these fits, so Kvco reads the settled curve within 1.4% over the window (doc/notes/vco-gate-bias-settling.md), and the pair that the buses leave (0.7% of Kvco, 12 ns) is in the sampled loop. The hold switch enters the loop through the share of a step that one real pulse removes (doc/notes/sh-switch-pulse.md). The pump's gain in each case is its delivered charge per unit of phase error at the case's vtune.

## Noise

Random jitter is estimated by the noise bench at the slow corner, where the specification binds it: 0.3781 ps rms from 100 kHz to 100 MHz with the reference's own noise left out (sign-off run). ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate from simulated impulse sensitivities and .noise at frozen bias points, combined with the sampled loop of model/loop.py at the slow corner's own fits, and not a measured jitter. The in-band sources give 0.354 ps, most of it from the pump's mirror reference during the PFD overlap, and the oscillator's own noise 0.134 ps. The free-running oscillator is estimated at -107.8 dBc/Hz at 1 MHz, against -113.7 dBc/Hz from Leeson's formula with F = 1 and the loaded tank's Q of 7.68 (doc/notes/noise-bench.md). doc/plots/phase_noise_slow.png gives the phase noise by source.

| Figure | Slow | Run and netlist |
|---|---|---|
| Jitter, 100 kHz to 100 MHz (ps rms) | 0.3781 | noise bench, estimate, extracted core and schematic blocks |
| Largest shares of the jitter variance | pump in the overlap 46%, PFD 19%, dividers 12%, pump flicker 9%, oscillator 13% in all | as above |
| Jitter-power figure of merit, 10·log10((σ/1 s)²·(P/1 mW)) | -238.5 dB | σ = 0.3781 ps from the noise bench and P = 9.77 mW from the cycles bench at slow, both of the sign-off run; P is the analog top without the logic |

## Layout

The oscillator core (pair, tail mirror, varactor slices with their coupling capacitors and gate resistors, the 5-bit bank, the fixed capacitor and the gate-bias hold capacitors) is drawn by layout/vco_core.py. The coil is not part of the cell. In the core's own run, DRC found no error in the kit's KLayout deck (density and antenna rules are not run on the cell), LVS matched spice/vco_core.spice, the kit's KLayout LVS found the 12 varactor fingers at rfmode=1 and the 172 other MOS fingers at rfmode=0 as in the schematic (`make klvs`), and the extraction gave 411 fF of wiring capacitance in all.

| Figure | Value | Run |
|---|---|---|
| Core size | 120 by 113 µm, 13,574 µm² | lvs check of the core's run |
| Ports | vdd, vss, tp, tn (TopMetal2 at the top edge), vtune, b0 to b4, ib, vg0 to vg2, en | the layout's labels, matched by LVS |
| Extracted wiring on tp / tn | 49.7 / 50.1 fF, of which 4.3 fF between tp and tn | core bench (sum of the extracted capacitors on each node) |
| Estimate the schematic carried for the same wiring | 15 fF a side (150 µm of Metal5), removed with the layout | spice/vco_core.spice before the layout |
| Fixed capacitor | 136 fF across the tank (9.49 µm cap_cmim) | the schematic and layout of this release |
| Route from the core to the buffer and the first divider | 12 fF a side, estimated (60 µm of TopMetal2 to each) | spice/tank_route.spice |

The layout plot is doc/plots/vco_core_layout.png. Area binds nothing.

## Power by block

At typical, in lock, from the sign-off run. The vco bench gives the core and the output buffer on supplies of their own, the model bench gives the divider chain by stage, and the pump bench gives the pump idle at vmid. The rest (bias, window, reference buffer, PFD, phase window, sample-and-hold) is the cycles bench's total less these, and is not split further.

| Block | Power (mW) | Run |
|---|---|---|
| vco_core | 2.27 | vco bench, the largest over the covering bands, extracted core |
| obuf | 4.54 | vco bench |
| div2, first (6 GHz) | 1.60 | model bench, divider chain at 6.0 GHz and the lock code's amplitude |
| div2, second (3 GHz) | 1.41 | model bench |
| cml2cmos | 0.21 | model bench |
| div6 | 0.08 | model bench |
| cp | 1.05 | pump bench, idle at vmid |
| the rest | 1.18 | cycles bench total (12.33) less the above: bias, reference buffer, PFD, phase window, window comparators, filter and hold |

The logic's power comes from the flow bench of the sign-off run: 6.15 mW at the fast corner (1.32 V, -40 °C, the bench's power_fast_mw) and 3.99 mW at the slow one (the flow's final report), with both clocks at 300 MHz and OpenSTA's default switching activity, so both lie above the logic's power at the 250 MHz of lock. It is not part of the cycles bench's total, which simulates the analog top alone.

## Area

| Block | Area | Run |
|---|---|---|
| vco_core, drawn | 120 by 113 µm, 13,574 µm² | LVS check of the core's own run |
| sarfwd_ctrl, placed and routed | 930 standard cells in 15,548 µm² on a 200 by 200 µm die (core 160 by 160 µm) | flow bench |
| every other block | not drawn | |

The coil lies outside the core as its pi model, and its area is not counted.

## Design notes

- The varactors are thin-oxide sg13_lv_nmos devices drawn with the kit's rfnmos cell and simulated with its card (rfmode=1), in three slices a side (w 3, 3.3 and 5.8 µm, l 0.5 µm, two fingers). Source, drain and vtune are tied and the bulk is at ground, so they work in inversion mode. The specification names MOS accumulation varactors, but the kit's accumulation varicap (svaricap) is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide device serves. Each gate is AC-coupled from the tank through cap_cmim and biased through rppd from generators in the bias block: vg0 and vg1 (0.65 and 0.85 V at 1.2 V) divide a copy of the reference current over rppd, so they keep fixed shares of VDD, and a detector lowers them at ff and 125 °C only; vg2 (1.11 V at typical, 1.04 V at ff, 1.14 V and 125 °C, 1.19 V at ss, 1.26 V and -40 °C) is vmid plus the Vgs of an NMOS diode near its zero-temperature-coefficient current, so the top slice's step follows the threshold. This keeps Kvco flat across the window at ss and -40 °C and at ff and 125 °C (doc/notes/vco-kvco-cold.md). Its generator holds the diode within 8 mV of vmid down to 1.14 V at ss with 17 mV across its PMOS source (doc/notes/bias-vg2-headroom.md).
- The pump has an output floor. While dn alone is on, as when the loop is driven below its band, a source follower holds the output near (VDD - Vgs)/4, where Vgs is that of a small replica of the follower, so the hold comes down to no less than 0.12 to 0.22 V, by corner and temperature (pump_floor deck). The top slice's oxide then stays within 1.32 V at ss and 1.26 V with either passive corner at both temperature ends. The follower is open during the PFD's reset overlap and while the pump is off, and at VL it conducts about 0.9 µA at typical while dn alone is on (doc/notes/vco-gate-stress-high-supply.md).
- The kit's KLayout LVS maps the rfnmos cell to rfmode=1 and a plain nmos cell to rfmode=0, and `make klvs` checks in CI that the drawn varactors, and only they, come out at rfmode=1. The plain cell at rfmode=0 would give 12 to 15% less Kvco, less than 3% of range margin at slow and fast and 1.329 V of stress at fast (doc/notes/core-varactor-card.md).

## Known limits of this release

- At the crossings of the specification's ranges (`make crossings`, outside CI, on the extracted core, design of commit d8220f0) every crossing runs to its end, and the model bench's bandwidth is 3.35 to 4.46 MHz at ss, 1.14 V and -40 °C, 3.10 to 4.50 MHz at ff, 1.14 V and 125 °C, 3.06 to 3.98 MHz with ss devices and bcs passives, 3.57 to 5.46 MHz with ff devices and wcs passives, and 3.33 to 4.75 and 3.54 to 4.83 MHz at typical with rppd and rhigh at opposite ends of their spread, all inside 3.0 to 5.5 MHz with a phase margin of at least 51.7° (doc/crossings.md). The room is 2% above 3.0 MHz with ss devices and bcs passives and 0.8% below 5.5 MHz with ff devices and wcs passives, so those two crossings set R1 (doc/notes/loop-c2-hold-load.md). device_stress is at most 1.305 V at every crossing, ss and 1.26 V with either passive corner at both temperature ends among them.
- The gate buses hold still within the benches' wait, so the seven-point sweep reads Kvco over the window within 1.03% (typical) and 1.38% (ff, 1.14 V, 125 °C) of the settled curve. The 0.05 V beyond each end of the window read 4 to 8% off through the core's own transients, and the pair that the buses leave (0.7% of Kvco, 12 ns) is in the loop model (doc/notes/vco-gate-bias-settling.md).
- Kvco still follows rppd through the tail's current, by +0.44 at vmid and +0.77 at VH per unit of d ln R (the two rppd crossings), against the design review's aim of 0.15. The pump's current follows the same reference, so the loop's bandwidth holds at those crossings.
- At the slow corner with 60% reference duty the sampling pulse ends 0.300 ns before the next rising edge (timing bench, sign-off run), 0.10 ns more than sample_before_edge asks. The sampled model takes the pulse where it is measured.
- The range margin on the extracted core is 3.52% at the slow corner's top and 3.63% at the fast corner's bottom (vco bench, sign-off run), with 12 fF a side of estimated route load outside the core.
- The bank switches are contacted on half of each finger, which may add about 3.5% to their on-resistance. The capacitance-only extraction does not show it (doc/notes/core-bank-parasitics.md).
- Only the oscillator core is drawn. Every other block is simulated as its schematic with estimated wire loads.
- The start-up gain gm·Rp of the pair is 3.03 at the slow corner (vco bench, sign-off run), close to the design target of 3.
- Random jitter and phase noise are estimates from impulse sensitivities and .noise at frozen bias points (see Noise). Low-frequency noise on the varactor gates, the pump's gate drivers and the sampling pulse are not covered (doc/notes/noise-bench.md).
- The drift ramp is run at the typical process and supply only, where the specification binds every drift row.
- The logic's setup slack at the slow corner (0.125 ns at 300 MHz) depends on the synthesis settings and the placement that the flow reaches. A register between the count's handshake and the sequencer's decisions would make it robust (doc/notes/logic-flow-setup-slack.md).
- At the start of Acquire the loop pulls in from a free-running phase, and C1 swings out of the window for tens of cycles. Tracking therefore waits 256 cycles first (doc/notes/acquire-bank-step.md).
- The logic's Bias step of 64 cycles comes from the pump bench's preset case at the slow corner.
