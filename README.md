# sarfwd

sarfwd is the forwarded-clock PLL of a die-to-die link in IHP SG13G2. It makes the 6.0 GHz differential clock that each transmitter forwards beside its data, from a 250 MHz reference (N = 24), with sg13_lv devices at 1.2 V ±5% from -40 to 125 °C. A tri-state PFD drives a current-steering charge pump into a passive R-C1||C2 filter. A switched-capacitor sample-and-hold, clocked from the falling edge of the reference, passes the filter voltage to the varactors only after the pump has switched off, so the varactors never see pump ripple. The oscillator is a cross-coupled NMOS LC core with AC-coupled MOS varactors in three slices and a 5-bit binary-weighted cap_cmim bank.

## Block diagram

```
 ref 250 MHz
     |
  refbuf ---------------+---------------------+--------------------+
     |                  |                     |                    |
     v                  v                     v                    v
    pfd --up/dn--> cp --+--> lpf (R1, C1, C2)  sh (samples on the   pwin --> pe_flag
     ^             ^    |       |              falling ref edge)
     |             |    +-------)-----------> in      out --vtune--> vco_core <-- coil
     |           bias --------- window (on C1) --> win_hi, win_lo       |    (pi model, Q 10)
     |                                                                  +--> obuf --> clk_p, clk_n
     |                                                                  |
    fb <-- div6 <-- cml2cmos <-- div2 (3 GHz) <-- div2 (6 GHz) <--------+
     |
     +--> sarfwd_ctrl (rtl/, clocked by ref and fb) <-- pe_flag, win_hi, win_lo, register port
            |
            +--> band[4:0], bias_en, vco_en, div_en, pfd_en, preset, trim[1:0], lock, cal_fail
```

Every block is a hand-written SPICE subcircuit in spice/, one block a file, sized from the gm/ID and delay tables in tables/. The top netlist spice/sarfwd.spice wires them. The control logic in rtl/ is synthesisable SystemVerilog: a start-up sequencer with a binary band search, lock and loss-of-lock detection, drift tracking and a register block. The transistor benches drive the band code, enables and preset directly, and the logic runs against the fitted loop model.

The loop model lives in model/: the Verilog-A oscillator (vco.va), the behavioural blocks (blocks_behav.spice), the behavioural loop decks (loop_deck.py for the settling run, cosim_deck.py for the loop with the logic through d_cosim and Verilator), and the sampled loop in z (loop.py), which gives the closed-loop bandwidth and phase margin from the pump charge per cycle, the filter's response at the sampling instant, the charge sharing with the hold capacitor and the zero-order hold. The benches in benches/ fit the model at each corner from short transistor runs.

The oscillator model covers the whole bank as a tank, 1/f² = P(code) + (1 + g·(code - code_ref))·Q(vtune). Q is a cubic through one code's whole tuning curve (the code nearest 6.0 GHz, run from 0.15 V to VDD - 0.15 V), continued by straight lines beyond VL and VH. P is a quadratic in the code and g a small change of the tuning swing with the code, both fitted with Q held to codes 0, 8, 16, 24 and 31 at VL, vmid and VH. The fit fails when it misses any point inside the window by more than 3 MHz. Temperature enters as a voltage, (T - 27 °C)/100 °C, that moves the centre frequency and the tuning swing by quadratics fitted from oscillator runs at -40, 27 and 125 °C.

## Control logic

sarfwd_ctrl (rtl/sarfwd_ctrl.sv) runs on the reference clock, except for a counter of fb cycles in the fb domain. `ref` is a keyword of SystemVerilog, so the clock ports are ref_clk and fb_clk. pe_flag, win_hi and win_lo pass through two-flip-flop synchronisers. The fb count crosses back through a synchroniser with hold-until-read, and the fb domain's reset is asserted at once while rst_n or div_en is low and released by two fb_clk edges, because fb does not toggle while div_en is low.

| State (STATUS[2:0]) | Outputs high | Leaves when |
|---|---|---|
| 0 IDLE | none | CONTROL.enable is set |
| 1 BIAS | bias_en, preset | 64 reference cycles have passed (the pump bench's preset case sizes this) |
| 2 START | bias_en, vco_en, div_en, preset | 16 cycles have passed; to ACQUIRE at once when band_override is set |
| 3 SEARCH | as START | five trials have been decided |
| 4 ACQUIRE | bias_en, vco_en, div_en, pfd_en | pe_flag stays low for 64 cycles (to LOCKED), or 1024 cycles pass (to BIAS with auto_restart, else FAIL) |
| 5 LOCKED | as ACQUIRE, and lock | pe_flag is high for 32 cycles or a 256-cycle count is more than 2 away from 256 (to BIAS with auto_restart, else ACQUIRE) |
| 6 FAIL | as ACQUIRE, and cal_fail | CONTROL.enable is cleared |

The search sets the band code from its MSB. Each trial bit settles for 16 cycles, fb is counted over 256 reference cycles, and the bit is kept when the count is 256 or more. Tracking acts in ACQUIRE and LOCKED: win_hi held for 32 cycles steps the code down by one, win_lo held for 32 cycles steps it up, and a hold-off of 256 cycles follows each step and the entry to ACQUIRE (doc/notes/acquire-bank-step.md). At code 0 with win_hi, or code 31 with win_lo, held for 64 cycles the logic goes to FAIL. Clearing CONTROL.enable returns to IDLE from any state.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CONTROL (read and write) | [0] enable, [1] auto_restart, [2] band_override (skip the search and start from BAND_VALUE), [3] track_enable, [5:4] trim (trim1, trim0) | 0x28 |
| 1 | BAND_VALUE (read and write) | [4:0] start code when band_override is set | 0x10 |
| 2 | STATUS (read only) | [2:0] state, [3] lock, [4] cal_fail | 0x00 |
| 3 | BAND (read only) | [4:0] band code | 0x00 |
| 4 | COUNT_LOW (read only) | [7:0] of the last fb count | 0x00 |
| 5 | COUNT_HIGH (read only) | [1:0] holds bits 9 and 8 of the last fb count | 0x00 |

Writes are taken on a rising ref_clk edge while we is high. rdata follows addr without a clock, and unused bits and addresses read 0. The last count is updated by every count (search trials included), so a read of COUNT_LOW and then COUNT_HIGH can straddle an update.

## Results

Figures from one run of .ci/run on a clean clone of main (`signoff run signoff/sarfwd.toml`), all from the schematic with estimated wire loads, since no block is drawn yet. The vco, pump and cycles benches are transistor runs. The model bench fits the loop model at each corner from short transistor runs and judges bandwidth and phase margin with the sampled loop of model/loop.py. The loop bench is the settling run with the oscillator and dividers behavioural (fitted at the corner), followed by the model's own run of the same step. The limits are the specification's.

| Row | Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency in the window (GHz) | at most 5.85 | 5.495 | 5.321 | 5.673 | vco |
| range_high | highest frequency in the window (GHz) | at least 6.15 | 6.543 | 6.405 | 6.657 | vco |
| band_overlap | least overlap of adjacent bands (% of step) | at least 30 | 120.1 | 91.4 | 150.6 | vco |
| output_swing | least differential swing at the buffer (mV) | at least 300 | 527 | 403 | 635 | vco |
| device_stress (stretch) | largest thin-oxide voltage, window and pump limits (V) | at most 1.32 | 1.259 | 1.201 | 1.314 | vco |
| loop_bandwidth | closed-loop bandwidth, every covering band, Kvco extreme and duty (MHz) | 3.0 to 5.5 | 3.60 to 4.84 | 3.38 to 4.64 | 3.66 to 4.94 | model |
| phase_margin | least phase margin over the same cases (deg) | at least 50 | 58.9 | 58.7 | 57.6 | model |
| reference_spur | spur from the tone on vtune, worst of 40, 50 and 60% duty (dBc) | at most -42 | -69.0 | -65.2 | -72.3 | pump |
| static_phase_error | worst of VL, vmid, VH (ps) | at most 150 | 17.2 | 24.2 | 20.6 | pump |
| static_phase_error_mismatch | 20 fixed-seed samples at typical (ps) | at most 150 | 13.7 to 35.1 | | | pump |
| lock_typical, lock_corners | residual offset, last 20 cycles (ps) | at most 150 | 8.4 | 8.0 | 11.6 | loop |
| lock_typical_ripple, lock_corners_ripple | peak-to-peak, last 20 cycles (ps) | at most 10 | 0.42 | 1.17 | 0.46 | loop |
| model_agreement | largest difference of the model's and the settling run's phase error, share of the step (%) | at most 20 | 6.5 | 12.8 | 6.6 | loop |
| lock_typical_count, lock_corners_count | cycles per fb period, difference from 24 | 0 | 0 | 0 | 0 | cycles |
| lock_typical_correction, lock_corners_correction | C1 move against the starting error (mV) | at least 1 | 3.24 | 1.89 | 4.50 | cycles |
| power, power_corners (stretch) | supply power in lock (mW) | at most 30 | 11.5 | 9.0 | 14.6 | cycles |

Other figures of the same run:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Band step (MHz) | 31.6 | 35.6 | 27.4 | vco |
| Kvco over the covering bands, from the fitted curve between VL and VH (MHz/V) | 160 to 199 | 161 to 207 | 150 to 186 | vco |
| Range margin below 5.85 / above 6.15 GHz (%) | 6.1 / 6.4 | 9.1 / 4.2 | 3.0 / 8.3 | vco |
| Lock code and vtune at 6.0 GHz | 14, 0.536 V | 10, 0.650 V | 20, 0.677 V | vco |
| Least tank amplitude over the covering bands (V) | 0.61 | 0.57 | 0.67 | vco |
| Least start-up gain gm·Rp, codes 0, 8, 16, 24 and 31 | 3.80 | 3.06 | 4.52 | vco |
| Gate stress with vtune at 0.05 V and VDD - 0.05 V (V) | 1.242 | 1.193 | 1.302 | vco |
| Untrimmed pump up / down current at vmid (µA) | 372 / 370 | 309 / 308 | 452 / 444 | model |
| Up/down mismatch, worst of VL and VH (%) | 3.4 | 2.5 | 5.3 | pump |
| PFD overlap of up and dn in lock (ns) | 0.47 | 0.67 | 0.34 | pump |
| Sampling pulse start after the pump is off at 40% / 50% duty (ns) | 1.10 / 1.50 | 0.90 / 1.30 | 1.25 / 1.65 | pump |
| Sampling pulse width / end before the next edge at 60% duty (ns) | 0.59 / 0.73 | 0.85 / 0.37 | 0.43 / 0.97 | pump |
| Preset: C1 within 10 mV of vmid from 0 V or VDD (ns), tail current at the end of the 256 ns Bias step (µA) | 80, 100.3 | 98, 97.6 | 68, 103.9 | pump |
| Filter fit R1 / C1 / C2 / C_hold (kΩ, pF) | 6.80 / 40.1 / 1.52 / 0.58 | 7.63 / 44.1 / 1.67 / 0.62 | 6.07 / 36.1 / 1.37 / 0.53 | model |
| Divider chain delay at the core's amplitude (ps) | 552 | 737 | 440 | model |
| Clocks for div6 to divide by 6 from 010 or 101 | 6 | 6 | 6 | model |
| Settling from 300 ps to within 20 ps (ns) | 488 | 384 | 508 | loop |
| Sampled model's own agreement with the settling run (%) | 5.0 | 14.7 | 8.0 | loop |
| Ten-cycle run, phase error start / end (ps) | 50.0 / 30.3 | 50.0 / 37.6 | 49.9 / 28.6 | cycles |

The plots in doc/plots/ come from the same run: tuning curves at typical (tuning_typical.png), the settling run at typical beside the model's runs (lock_typical.png), and bandwidth and phase margin against Kvco over the bands at the three corners (loop_bandwidth.png).

At the crossings of the specification's ranges (slow and cold, fast and hot at 1.14 V, and the passives against the transistors) every block works, but the model bench's bandwidth leaves its limits, from 2.70 to 5.89 MHz (doc/crossings.md, doc/notes/crossings-loop-bandwidth.md). This is listed in signoff/pending.

Random jitter and phase noise are not estimated yet (the noise bench is not built). The simulations are noiseless, and no figure here is a jitter figure.

## Sign-off

The project needs the sign-off command `signoff` on the PATH. It reads signoff/sarfwd.toml, which includes the specification's limits (signoff/sarfwd.limits.toml, a locked copy), runs every bench at the typical, slow and fast corners and over 20 fixed-seed mismatch samples where a row asks for them, plants the fault in tests/faults/ in a copy and checks that a row catches it, and ends with one verdict line. Only SIGNOFF PASS is signed off. The present run ends SIGNOFF OPEN: every row not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason, and CI prints that list. signoff/vco_core.limits.toml is the locked row of the drawn core, kept as an equal copy for the layout that follows.

| Bench | Run | What it prints | Wall minutes a corner | CPU minutes, all runs |
|---|---|---|---|---|
| vco | benches/vco.py | range, band overlap, buffer swing and device stress over the bands that cover 5.85 to 6.15 GHz, Kvco from the fitted curve, tank amplitude, start-up gain, core and buffer power | 7.6 to 8.9 | 28.3 |
| model | benches/model.py | the block fits at the corner (every covering band's tuning curve, pump currents, PFD overlap, sampling pulse at three duties, filter and hold, window thresholds, divider chain, div6 from its illegal states) and bw_mhz and pm_deg for every covering band at its lowest and highest Kvco and at 40, 50 and 60% duty | 9.2 to 11.0 | 31.8 |
| pump | benches/pump.py | static phase error by charge balance at VL, vmid and VH, the reference spur at three duties, sampling margins, and the preset case from 0 V and VDD; 20 mismatch samples of the static error | 4.0 to 7.7 (samples about 1) | 30.2 |
| loop | benches/loop_bench.py | the settling run (transistor refbuf, PFD, pump, filter, sample-and-hold, bias and window around the fitted oscillator and dividers), then the all-behavioural model and the sampled model from the same step | 10.7 to 11.8 | 33.9 |
| cycles | benches/cycles.py | ten reference cycles with every block on transistors, started in lock: cycle count, correction on C1 and supply power | 11.4 to 12.0 | 34.5 |
| fault | tests/faults/pump_mirror_ratio.patch | the model bench at the three corners on a copy with the pump's input diode twice as wide; loop_bandwidth must fail | 5.3 (all corners) | about 30, the rest of the total |

The CPU minutes are each bench's own figure (cpu_minutes, the user and system time of the bench and its ngspice runs), from a clean-clone run of .ci/run on commit 001c997. A later run, after the pump bench took its varactor load from the shared fit, gave the same figures here (single mismatch samples moved by 0.01 ps) in 187 CPU minutes. The run of 001c997 took 189 CPU minutes in all, and its sign-off 29 minutes of wall time on 8 cores, so a 2-core machine needs about 95 minutes. Clean-clone runs of the same circuits gave identical figures for every row, but took 169, 174, 189 and 187 CPU minutes, so the CPU time moves by about 10% with the machine's state and the budget of 200 has little room left.

A whole transistor loop costs about 45 CPU minutes per simulated microsecond, so the settling run and the ten-cycle run stand in for it, as the specification allows above 30 minutes a corner.

## Getting started

The machine needs ngspice 45, OpenVAF, the `signoff` command, python3 with pip, and the IHP SG13G2 kit under $PDK_ROOT. Two commands do the whole set-up and run:

```
make loop    # installs the Python packages, compiles the oscillator model, runs the settling run at typical and draws doc/plots/lock_typical.png
make test    # installs the Python packages, compiles the oscillator model, runs the tests
```

`make vco`, `make pump`, `make model` and `make cycles` run the other benches at typical, and `make signoff` runs the whole sign-off. `make crossings` runs the model, pump and vco benches at the crossings of the specification's ranges (outside CI) and writes doc/crossings.md. CI (.ci/run) installs what it uses, runs `make test`, then `signoff run signoff/sarfwd.toml`, prints its CPU minutes, and fails on SIGNOFF FAIL or ERROR.

## Design notes

- The varactors are sg13_lv_nmos devices with rfmode=1. The kit's accumulation varactor is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide NMOS serves. Their gates are AC-coupled from the tank through cap_cmim and biased through rppd at 0.65, 0.85 and 1.10 V (taps 13, 17 and 22 of the bias string), so that the top slice's oxide stays within 1.32 V with vtune at the pump's limits (doc/notes/vco-gate-stress-rails.md, doc/notes/vco-kvco-flatness.md).
- The pump's reference forces VDD/2 across an rppd resistor of the same type as R1, so Icp·R1 moves only with VDD. The oscillator tail has a reference of its own, a diode's Vgs across rppd, which moves less over corners than VDD/R and keeps the tank amplitude and Kvco closer together (doc/notes/vco-kvco-corners.md). The untrimmed pump current is 370 µA, which centres the loop bandwidth (doc/notes/loop-bandwidth-centring.md).
- The filter and the hold node are preset from switched rppd dividers of their own, so the preset no longer loads the bias string (doc/notes/preset-source.md).
- The divide-by-6 ring corrects itself from its two illegal states (doc/notes/div-illegal-states.md).
- Design failures met on the way are kept in doc/notes/, and the review findings with the test that covers each are in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil model and the top sarfwd.spice |
| model/ | the model alone: the Verilog-A oscillator, the behavioural blocks and loop deck, and the sampled loop loop.py |
| benches/ | every bench and every fit that runs transistors (vco, pump, model, loop, cycles, the fits, the divider chain), the measurement module, the crossings runner, plot scripts and hand-run checks |
| tables/ | gm/ID and delay tables with their generator |
| signoff/ | sarfwd.toml, the locked limits and the pending list |
| tests/ | pytest for the measurement code and the model, cases/, and the planted fault in faults/ |
| doc/ | datasheet, design_review.rst, crossings.md, notes/ on design failures, plots/ |
