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

Figures from one run of .ci/run on a clean clone of main at commit 8264f7d (`signoff run signoff/sarfwd.toml`), all from the schematic with estimated wire loads, since no block is drawn yet. The vco, pump and cycles benches are transistor runs. The model bench fits the loop model at each corner from short transistor runs and judges bandwidth and phase margin with the sampled loop of model/loop.py. The loop bench is the settling run with the oscillator and dividers behavioural (fitted at the corner), followed by the model's own run of the same step. The start, logic and drift benches run the model fitted at their corner with the logic through d_cosim and Verilator, and the reset bench runs the logic in Icarus. The limits are the specification's.

| Row | Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency in the window (GHz) | at most 5.85 | 5.495 | 5.321 | 5.673 | vco |
| range_high | highest frequency in the window (GHz) | at least 6.15 | 6.543 | 6.405 | 6.657 | vco |
| band_overlap | least overlap of adjacent bands (% of step) | at least 30 | 120.1 | 91.4 | 150.6 | vco |
| output_swing | least differential swing at the buffer (mV) | at least 300 | 527 | 403 | 635 | vco |
| device_stress (stretch) | largest thin-oxide voltage, window and pump limits (V) | at most 1.32 | 1.259 | 1.201 | 1.314 | vco |
| loop_bandwidth | closed-loop bandwidth, every covering band, Kvco extreme and duty (MHz) | 3.0 to 5.5 | 3.51 to 4.84 | 3.29 to 4.61 | 3.64 to 4.89 | model |
| phase_margin | least phase margin over the same cases (deg) | at least 50 | 58.9 | 58.7 | 57.6 | model |
| lock_time, lock_time_corners (stretch) | CONTROL write with enable to the lock flag, band search included (µs) | at most 10 | 6.14 | 6.14 | 6.31 | start |
| drift_slips, drift_searches, drift_lock_drops | cycle slips, searches started and falls of lock over the 200 µs ramp from 125 to -40 °C | 0 | 0, 0, 0 | | | drift |
| drift_band_steps (stretch) | bank steps over that ramp | at least 1 | 1 | not measured | not measured | drift |
| reference_spur | spur from the tone on vtune, worst of 40, 50 and 60% duty (dBc) | at most -42 | -69.0 | -65.2 | -72.3 | pump |
| static_phase_error | worst of VL, vmid, VH (ps) | at most 150 | 17.2 | 24.2 | 20.6 | pump |
| static_phase_error_mismatch | 20 fixed-seed samples at typical (ps) | at most 150 | 13.7 to 35.1 | | | pump |
| lock_typical, lock_corners | residual offset, last 20 cycles (ps) | at most 150 | 8.4 | 8.2 | 11.5 | loop |
| lock_typical_ripple, lock_corners_ripple | peak-to-peak, last 20 cycles (ps) | at most 10 | 0.44 | 1.68 | 0.27 | loop |
| model_agreement | largest difference of the model's and the settling run's phase error, share of the step (%) | at most 20 | 6.5 | 12.9 | 6.6 | loop |
| lock_typical_count, lock_corners_count | cycles per fb period, difference from 24 | 0 | 0 | 0 | 0 | cycles |
| lock_typical_correction, lock_corners_correction | C1 move against the starting error (mV) | at least 1 | 3.46 | 2.09 | 4.95 | cycles |
| power, power_corners (stretch) | supply power in lock (mW) | at most 30 | 11.5 | 9.0 | 14.6 | cycles |
| logic_bench | failed checks of the logic bench | 0 | 0 | | | logic |
| logic_cases | cases run | at least 5 | 11 | | | logic |
| logic_reset | outputs unknown after reset | 0 | 0 | | | reset |

The drift rows bind at typical. The drift bench stops at slow and fast with that reason, because signoff starts it there for the stretch row drift_band_steps, and a whole ramp costs about 11 CPU minutes a corner (listed in signoff/pending).

Other figures of the same run:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Band step (MHz) | 31.6 | 35.6 | 27.4 | vco |
| Kvco over the covering bands, from each band's fitted curve between VL and VH (MHz/V) | 160 to 199 | 161 to 207 | 150 to 186 | vco |
| Kvco over the covering bands between VL and VH, from the fitted bank (MHz/V) | 155 to 199 | 157 to 205 | 149 to 184 | model |
| Worst miss of the bank fit inside the window (MHz) | 1.6 | 1.8 | 0.8 | start |
| Range margin below 5.85 / above 6.15 GHz (%) | 6.1 / 6.4 | 9.1 / 4.2 | 3.0 / 8.3 | vco |
| Lock code and vtune at 6.0 GHz | 14, 0.536 V | 10, 0.650 V | 20, 0.677 V | vco |
| Search end code, and vtune in lock, on a cold start | 15, 0.727 V | 9, 0.443 V | 20, 0.728 V | start |
| Least tank amplitude over the covering bands (V) | 0.61 | 0.57 | 0.67 | vco |
| Least start-up gain gm·Rp, codes 0, 8, 16, 24 and 31 | 3.80 | 3.06 | 4.52 | vco |
| Gate stress with vtune at 0.05 V and VDD - 0.05 V (V) | 1.242 | 1.193 | 1.302 | vco |
| Untrimmed pump up / down current at vmid (µA) | 372 / 370 | 309 / 308 | 452 / 444 | model |
| Up/down mismatch, worst of VL and VH (%) | 3.4 | 2.5 | 5.3 | pump |
| PFD overlap of up and dn in lock (ns) | 0.47 | 0.67 | 0.34 | pump |
| Phase window threshold, fb late / early (ns) | 0.63 / 0.63 | 0.79 / 0.81 | 0.48 / 0.49 | start |
| Filter fit R1 / C1 / C2 / C_hold (kΩ, pF) | 6.80 / 40.1 / 1.52 / 0.58 | 7.63 / 44.1 / 1.67 / 0.62 | 6.07 / 36.1 / 1.37 / 0.53 | model |
| Divider chain delay at the lock code's amplitude (ps) | 550 | 735 | 439 | model |
| Clocks for div6 to divide by 6 from 010 or 101 | 6 | 6 | 6 | model |
| Settling from 300 ps to within 20 ps (ns) | 488 | 380 | 508 | loop |
| Sampled model's own agreement with the settling run (%) | 5.0 | 14.8 | 7.9 | loop |
| Ten-cycle run, phase error start / end (ps) | 53.0 / 34.9 | 55.1 / 42.7 | 55.3 / 34.0 | cycles |

The logic bench runs eleven cases at typical, every one passed: reset with fb stopped and a clean start after it (lock 6.20 µs, end code 14), register write and read-back of every register, two bank steps in lock with no drop of lock, loss of lock and restart through Bias with auto_restart, targets half a count above and below 256 at code 16's trial (reference periods 4.0421 and 4.0263 ns, both ending at code 16 in lock), targets a quarter step inside code 0 and code 31 (locked there, no cal_fail), and targets 3% beyond each end of the bank (cal_fail, the code held at 0 or 31). The drift bench starts from code 13 at 125 °C, whose lock vtune of 0.451 V lies just above VL (0.394 V), takes one step to code 14 as it cools, and ends at 0.527 V. Its temperature terms come from oscillator runs at -40, 27 and 125 °C at the typical process and supply: against 27 °C, the centre frequency lies 0.28% lower at 125 °C and 0.04% higher at -40 °C, and the tuning swing 3.3% smaller and 1.4% larger.

The plots in doc/plots/ come from the same run: tuning curves at typical (tuning_typical.png), the settling run at typical beside the model's runs (lock_typical.png), bandwidth and phase margin against Kvco over the bands at the three corners (loop_bandwidth.png), and the cold start at typical with its band search (start_typical.png).

At the crossings of the specification's ranges (slow and cold, fast and hot at 1.14 V, and the passives against the transistors) every block works, but the model bench's bandwidth leaves its limits, from 2.70 to 5.89 MHz (doc/crossings.md, doc/notes/crossings-loop-bandwidth.md). These crossing runs were made before the model bench moved to the bank fit, and were not repeated. This is listed in signoff/pending.

Random jitter and phase noise are not estimated yet (the noise bench is not built). The simulations are noiseless, and no figure here is a jitter figure.

## Sign-off

The project needs the sign-off command `signoff` on the PATH. It reads signoff/sarfwd.toml, which includes the specification's limits (signoff/sarfwd.limits.toml, a locked copy), runs every bench at the typical, slow and fast corners (the logic and reset benches once) and over 20 fixed-seed mismatch samples where a row asks for them, plants each fault of tests/faults/ in a copy and checks that its row catches it, and ends with one verdict line. Only SIGNOFF PASS is signed off. The present run ends SIGNOFF OPEN: every row not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason, and CI prints that list. Both faults were caught: the pump fault took loop_bandwidth down to 1.79 MHz at slow, and the logic fault failed two checks of the logic bench (a trial that counted 256 and was cleared, in normal_lock and boundary_below). signoff/vco_core.limits.toml is the locked row of the drawn core, kept as an equal copy for the layout that follows.

| Bench | Run | What it prints | Wall minutes a corner | CPU minutes, all runs |
|---|---|---|---|---|
| vco | benches/vco.py | range, band overlap, buffer swing and device stress over the bands that cover 5.85 to 6.15 GHz, Kvco from each band's fitted curve, tank amplitude, start-up gain, core and buffer power | 8.1 to 10.6 | 27.9 |
| model | benches/model.py | the block fits at the corner (the bank fit, pump currents, PFD overlap, sampling pulse at three duties, filter and hold, window thresholds, divider chain, div6 from its illegal states) and bw_mhz and pm_deg for every covering band at its lowest and highest Kvco and at 40, 50 and 60% duty | 3.9 to 4.7 | 12.7 |
| pump | benches/pump.py | static phase error by charge balance at VL, vmid and VH, the reference spur at three duties, sampling margins, and the preset case from 0 V and VDD; 20 mismatch samples of the static error | 4.4 to 5.0 (samples about 1) | 31.8, of which the samples 18.3 |
| loop | benches/loop_bench.py | the settling run (transistor refbuf, PFD, pump, filter, sample-and-hold, bias and window around the fitted oscillator and dividers), then the all-behavioural model and the sampled model from the same step | 12.3 to 14.2 | 39.3 |
| cycles | benches/cycles.py | ten reference cycles with every block on transistors, started in lock: cycle count, correction on C1 and supply power | 9.5 to 9.8 | 28.6 |
| start | benches/start.py | the model's fits at the corner, and a cold start from 0 V with the logic: lock_us, the search's end code and the code and vtune in lock | 3.9 to 4.7 | 12.2 |
| logic | benches/logic_bench.py | the model's fits at typical and the eleven cases with the logic: failures and cases | 5.8 (typical only) | 5.7 |
| drift | benches/drift.py | the model's fits and the temperature terms at typical, and the 200 µs ramp: slips, searches, lock_drops and band_steps; stops at slow and fast | 10.9 (typical only) | 11.4 |
| reset | benches/reset.py | the logic in Icarus, reset with fb stopped and with fb running: unknown_outputs | under 0.1 | under 0.1 |
| faults | tests/faults/ | loop_bandwidth at the three corners on a copy whose pump input diode has twice the fingers, and logic_bench on a copy whose search keeps a trial bit only above a count of 256 | 5.6 (both, side by side) | about 17, most of the rest of the total |

The CPU minutes are each bench's own figure (cpu_minutes, the user and system time of the bench and its ngspice runs, from the bench's own output), from the clean-clone run of .ci/run on commit 8264f7d. That run took 188 CPU minutes in all (make test and the tests about 1.5 of them), and its sign-off 32 minutes of wall time on 8 cores, so a 2-core machine needs about 95 minutes. A last clean-clone run of 0211f23, after the decks took over loading the compiled oscillator, gave the same figure for every row in 179 CPU minutes, and a run of the final commit (the drift and div6 runs also one deck at a time) gave them again in 191. Under signoff every bench runs its ngspice decks one at a time, because signoff already runs one bench a core, and more at once made each deck slower: the run before (two decks at a time, the drift ramp at every corner, two probes in the ten-cycle run and five codes in the bank survey) took 247 CPU minutes. Earlier clean-clone runs of the same circuits moved by about 10% in CPU time with the machine's state, so the budget of 200 has little room left.

A whole transistor loop costs about 45 CPU minutes per simulated microsecond, so the settling run and the ten-cycle run stand in for it, as the specification allows above 30 minutes a corner.

## Getting started

The machine needs ngspice 45 (with its vlnggen script), OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, g++, the `signoff` command, python3 with pip, and the IHP SG13G2 kit under $PDK_ROOT. Two commands do the whole set-up and run:

```
make loop    # installs the Python packages, compiles the oscillator model, runs the settling run at typical and draws doc/plots/lock_typical.png
make test    # installs the Python packages, compiles the oscillator model and the logic for d_cosim, runs the tests
```

`make vco`, `make pump`, `make model`, `make cycles`, `make logic`, `make drift` and `make reset` run the other benches at typical, `make start` runs the cold start at typical and draws doc/plots/start_typical.png, and `make signoff` runs the whole sign-off. The benches that run the model build the compiled oscillator and the logic's library themselves when a fresh clone lacks them. The tests lint the logic with `verilator --lint-only -Wall`, read and synthesise it with Yosys's read_slang, and run a short functional test of it in Icarus. `make crossings` runs the model, pump and vco benches at the crossings of the specification's ranges (outside CI) and writes doc/crossings.md. CI (.ci/run) installs what it uses, runs `make test`, then `signoff run signoff/sarfwd.toml`, prints its CPU minutes, and fails on SIGNOFF FAIL or ERROR.

## Design notes

- The varactors are sg13_lv_nmos devices with rfmode=1. The kit's accumulation varactor is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide NMOS serves. Their gates are AC-coupled from the tank through cap_cmim and biased through rppd at 0.65, 0.85 and 1.10 V (taps 13, 17 and 22 of the bias string), so that the top slice's oxide stays within 1.32 V with vtune at the pump's limits (doc/notes/vco-gate-stress-rails.md, doc/notes/vco-kvco-flatness.md).
- The pump's reference forces VDD/2 across an rppd resistor of the same type as R1, so Icp·R1 moves only with VDD. The oscillator tail has a reference of its own, a diode's Vgs across rppd, which moves less over corners than VDD/R and keeps the tank amplitude and Kvco closer together (doc/notes/vco-kvco-corners.md). The untrimmed pump current is 370 µA, which centres the loop bandwidth (doc/notes/loop-bandwidth-centring.md).
- The filter and the hold node are preset from switched rppd dividers of their own, so the preset no longer loads the bias string (doc/notes/preset-source.md).
- The divide-by-6 ring corrects itself from its two illegal states (doc/notes/div-illegal-states.md).
- Drift tracking waits 256 cycles after the start of acquisition, as after a step, because C1 swings below VL while the loop pulls in from the free-running phase, and an early step put the loop one code off (doc/notes/acquire-bank-step.md).
- The behavioural blocks of the logic runs are leaner than those of the settling run, and the oscillator bounds its step at each fb edge, so a 200 µs ramp steps at the reference rate (doc/notes/model-logic-run-cost.md).
- Design failures met on the way are kept in doc/notes/, and the review findings with the test that covers each are in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil model and the top sarfwd.spice |
| rtl/ | the control logic in SystemVerilog, one module a file |
| model/ | the model alone: the Verilog-A oscillator, the behavioural blocks, the loop decks, the d_cosim wrapper of the logic (ctrl_cosim.v) and the sampled loop loop.py |
| benches/ | every bench and every fit that runs transistors (vco, pump, model, loop, cycles, start, logic, drift, reset, the fits, the divider chain), the measurement modules, the crossings runner, plot scripts and hand-run checks |
| tables/ | gm/ID and delay tables with their generator |
| signoff/ | sarfwd.toml, the locked limits and the pending list |
| tests/ | pytest for the measurement code, the model and the logic, cases/ (with the logic's Icarus test), and the planted faults in faults/ |
| doc/ | datasheet, design_review.rst, crossings.md, notes/ on design failures, plots/ |
