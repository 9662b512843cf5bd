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

## Results

Figures from one run of .ci/run on a clean clone of main at commit b22fbcf (`signoff run` on signoff/vco_core.toml and on signoff/sarfwd.toml, no decks shared between benches), which also gives the CPU ledger below. The oscillator core is its extraction from the layout, capacitance only, and every other block is its schematic with estimated wire loads. The vco, pump and cycles benches are transistor runs. The model bench fits the loop model at each corner from short transistor runs and judges bandwidth and phase margin with the sampled loop of model/loop.py, whose pump gain is the charge the pump delivers per unit of phase error. The loop bench is the settling run with the oscillator and dividers behavioural (fitted at the corner), followed by the model's own runs of the same step. The model bench also runs a cold start with its own fits and the logic through d_cosim and Verilator, the logic and drift benches run the model fitted at typical with the logic, and the reset bench runs the logic in Icarus. The noise bench estimates random jitter at slow from impulse sensitivities and .noise through the sampled loop, and the flow bench places and routes the logic through OpenROAD-flow-scripts and times it at the slow and fast corners. The limits are the specification's.

The drawn core alone (signoff/vco_core.toml, SIGNOFF PASS):

| Check or row | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| drc | errors in the kit's KLayout deck (density rules are not run on this cell, antenna rules are not run) | 0 | 0 | | |
| lvs | Magic and Netgen against spice/vco_core.spice | match | 69 devices and 15 ports match | | |
| klvs (own check, `make klvs`) | the kit's KLayout LVS: MOS fingers at rfmode=1 / rfmode=0, against the schematic | equal | 12 / 172, equal | | |
| core_range | least of 1 - f_low/5.85 GHz and f_high/6.15 GHz - 1 (%) | at least 0 | 5.50 | 3.49 | 3.61 |
| core_range_margin (stretch) | the same | at least 3 | 5.50 | 3.49 | 3.61 |
| fault | bank vias stopped at Metal4 (tests/faults/vco_core_bank_via.patch) | caught | caught by lvs | | |

The cell is 120 by 113 µm (13,574 µm² from the LVS check). Each tank node carries 49.7 fF (tp) and 50.1 fF (tn) of extracted wiring capacitance, of which 4.3 fF lies between tp and tn, and the route outside the cell adds an estimated 12 fF a side (spice/tank_route.spice).

The whole PLL (signoff/sarfwd.toml, SIGNOFF PASS: every row met):

| Row | Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency in the window (GHz) | at most 5.85 | 5.467 | 5.297 | 5.637 | vco |
| range_high | highest frequency in the window (GHz) | at least 6.15 | 6.490 | 6.367 | 6.595 | vco |
| band_overlap | least overlap of adjacent bands (% of step) | at least 30 | 80.9 | 48.8 | 125.5 | vco |
| output_swing | least differential swing at the buffer (mV) | at least 300 | 533 | 407 | 638 | vco |
| device_stress (stretch) | largest thin-oxide voltage, in the window, at the pump's floor and at its upper limit (V) | at most 1.32 | 1.238 | 1.176 | 1.297 | vco |
| loop_bandwidth | closed-loop bandwidth, every covering band, Kvco extreme and duty (MHz) | 3.0 to 5.5 | 3.48 to 4.80 | 3.86 to 4.62 | 3.28 to 4.84 | model |
| loop_bandwidth_cold, loop_bandwidth_hot | the same at -40 °C at typical and slow, and at 125 °C at typical and fast (MHz) | 3.0 to 5.5 | 3.27 to 4.76 (-40 °C), 3.47 to 4.75 (125 °C) | 3.35 to 4.46 (-40 °C) | 3.30 to 4.42 (125 °C) | model |
| phase_margin | least phase margin over the same cases (deg) | at least 50 | 54.8 | 53.8 | 55.3 | model |
| phase_margin_cold, phase_margin_hot | the same at those temperature ends (deg) | at least 50 | 55.1 (-40 °C), 54.6 (125 °C) | 54.1 (-40 °C) | 55.4 (125 °C) | model |
| lock_time, lock_time_corners (stretch) | CONTROL write with enable to the lock flag, band search included (µs) | at most 10 | 6.33 | 6.14 | 6.20 | model |
| drift_slips, drift_searches, drift_lock_drops | cycle slips, searches started and falls of lock over the 200 µs ramp from 125 to -40 °C | 0 | 0, 0, 0 | | | drift |
| drift_band_steps (stretch) | bank steps over that ramp | at least 1 | 1 | | | drift |
| reference_spur | spur from the tone on vtune, worst of 40, 50 and 60% duty (dBc) | at most -42 | -64.6 | -64.1 | -66.1 | pump |
| static_phase_error | worst of VL, vmid, VH (ps) | at most 150 | 22.3 | 31.2 | 28.5 | pump |
| static_phase_error_mismatch | 20 fixed-seed samples at typical (ps) | at most 150 | 8.9 to 34.8 | | | pump |
| lock_typical, lock_corners | residual offset, last 20 cycles (ps) | at most 150 | 20.4 | 10.2 | 31.3 | loop |
| lock_typical_ripple, lock_corners_ripple | peak-to-peak, last 20 cycles (ps) | at most 10 | 1.09 | 0.84 | 0.67 | loop |
| model_agreement | largest difference of each model's and the settling run's phase error, share of the step, behavioural / sampled (%) | at most 20 | 3.6 / 7.5 | 10.0 / 13.1 | 1.3 / 12.0 | loop |
| loop_bandwidth_settling (stretch) | loop.py's bandwidth with one loop-gain factor fitted to the settling run (MHz) | 3.0 to 5.5 | 4.30 | 3.88 | 4.34 | loop |
| lock_typical_count, lock_corners_count | cycles per fb period, difference from 24 | 0 | 0 | 0 | 0 | cycles |
| lock_typical_correction, lock_corners_correction | C1 move against the starting error (mV) | at least 1 | 3.31 | 1.65 | 4.67 | cycles |
| power, power_corners (stretch) | supply power in lock, analog top (mW) | at most 30 | 12.3 | 9.8 | 15.5 | cycles |
| sample_after_pump | least time from the pump turning off to the sampling pulse opening, every locked cycle at 40, 50 and 60% duty (ns) | at least 0.2 | 1.151 | 0.964 | 1.279 | timing |
| sample_before_edge | least time from the sampling pulse closing to the next rising reference edge, the same cycles (ns) | at least 0.2 | 0.679 | 0.300 | 0.937 | timing |
| logic_bench | failed checks of the logic bench | 0 | 0 | | | logic |
| logic_cases | cases run | at least 5 | 11 | | | logic |
| logic_reset | outputs unknown after reset | 0 | 0 | | | reset |
| logic_setup_slack | worst setup slack of the slow and the fast corner, routed, 5% derate, 300 MHz (ns) | at least 0 | 0.124 | | | flow |
| logic_hold_slack | worst hold slack of the slow and the fast corner, routed, 5% derate (ns) | at least 0 | 0.125 | | | flow |
| logic_route | detailed-route violations | 0 | 0 | | | flow |
| jitter, jitter_stretch (stretch) | rms jitter from 100 kHz to 100 MHz, reference noise excluded, estimated from .noise and impulse sensitivities (ps) | at most 1.5 (stretch 1.2) | | 0.3781 | | noise |

The temperature-end rows run the model bench at the other end of the temperature range from each corner's own: typical at -40 and 125 °C, slow at -40 °C and fast at 125 °C. The sampling rows come from the timing bench, which runs the reference buffer, PFD, pump, filter, hold and bias with the core's varactors locked at vmid for four cycles at each duty and takes the least over every cycle, a late or early pulse counting as negative (doc/notes/timing-bench.md). Both are least at slow, the gap at 40% duty and the end margin at 60%. Every drift row binds at typical, where the specification defines the ramp, so the drift bench runs there alone. The jitter rows bind at slow, so the noise bench runs there alone, and the flow bench times its own slow and fast corners in one run.

Other figures of the same run:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Worst miss of the bank fit inside the window (MHz) | 1.59 | 1.56 | 1.33 | model |
| Search end code, and vtune at the lock flag, on a cold start | 13, 0.619 V | 8, 0.378 V | 18, 0.642 V | model |
| Untrimmed pump DC current up / down at vmid (µA) | 355 / 354 | 332 / 344 | 384 / 369 | model |
| Delivered gain up / down at vmid, 50 and 200 ps (µA) | 358 / 335 | 330 / 320 | 375 / 357 | model |
| Delivered charge over DC current, 25 to 200 ps, VL, vmid and VH | 0.920 to 1.027 | 0.866 to 1.011 | 0.932 to 1.026 | pump |
| The same at 1 ns | 0.917 to 0.975 | 0.870 to 0.950 | 0.920 to 0.977 | pump |
| Loop-gain factor of the settling run against the sampled model | 0.975 | 0.904 | 0.982 | loop |
| PFD overlap of up and dn in lock (ns) | 0.48 | 0.66 | 0.34 | model |
| Phase window threshold, fb late / early (ns) | 0.63 / 0.63 | 0.79 / 0.81 | 0.48 / 0.49 | model |
| Filter fit R1 / C1 / C2 / C_hold (kΩ, pF) | 8.48 / 40.1 / 1.12 / 0.91 | 9.52 / 44.1 / 1.23 / 0.95 | 7.57 / 36.1 / 1.01 / 0.88 | model |
| Divider chain delay at the lock code's amplitude (ps) | 549 | 734 | 438 | model |
| Settling from 300 ps to within 20 ps of the static error (ns) | 384 | 344 | 408 | loop |
| Idle pump power at vmid (mW) | 1.05 | 0.94 | 1.19 | pump |
| Share of a step between filter and hold that one sampling pulse removes, five levels from VL to VH | 0.987 to 1.011 | 0.988 to 1.009 | 0.991 to 1.009 | model |
| Jitter from the oscillator's own noise / from the in-band sources (ps rms, estimate) | | 0.134 / 0.354 | | noise |
| Free-running phase noise at 1 MHz, all sources / Leeson with the loaded Q of 7.68 (dBc/Hz, estimate) | | -107.8 / -113.7 | | noise |
| Bandwidth and phase margin at the noise bench's lock point (MHz, deg) | | 4.27, 54.9 | | noise |
| Routed logic: standard cells, cell area (µm²), power at the fast corner and 300 MHz (mW) | 930, 15,548, 6.15 | | | flow |

The estimated jitter at slow is 0.3781 ps, against 0.3799 ps in the run of d6b6235 and 0.3697 ps in that of 8a1b615. Between 8a1b615 and d6b6235 the gate-bias generators, their holds and the hold switch changed, the oscillator's part rose from 0.116 to 0.133 ps and the free-running phase noise at 1 MHz from -110.1 to -107.8 dBc/Hz, and which of them moved the oscillator's noise was not traced.

The pump's delivered charge misses the 0.95 to 1.05 that the design review asked for, after six recorded attempts (doc/notes/pump-delivered-charge.md, signoff/pending). The model takes the delivered charge in every case, so its bandwidth is that of the pump as it is.

The logic bench runs eleven cases at typical: reset with fb stopped and a clean start after it, register write and read-back of every register, two bank steps in lock with no drop of lock, loss of lock and restart through Bias with auto_restart, targets half a count above and below 256 at code 16's trial, targets a quarter step inside code 0 and code 31 (locked there, no cal_fail), and targets 3% beyond each end of the bank (cal_fail, the code held at 0 or 31). Its temperature terms come from oscillator runs at -40, 27 and 125 °C at the typical process and supply.

The plots in doc/plots/ come from the same run: the tuning curves at the three corners (tuning_corners.png), the settling run at typical beside the model's runs (lock_typical.png), bandwidth and phase margin against Kvco over the bands at the three corners (loop_bandwidth.png), the cold start at typical with its band search (start_typical.png), the phase noise by source at slow (phase_noise_slow.png, an estimate from impulse sensitivities and .noise) and the routed logic (logic_layout.png). vco_core_layout.png is drawn from the core's layout, which this release leaves as it was, and pump_delivered_charge.png from the pump's gain deck before the pump's new reference (doc/notes/pump-delivered-charge.md).

At the crossings of the specification's ranges (`make crossings`, outside CI, on the extracted core, design of commit d8220f0) every crossing runs to its end, and the model bench's bandwidth is 3.35 to 4.46 MHz at ss, 1.14 V and -40 °C, 3.10 to 4.50 MHz at ff, 1.14 V and 125 °C, 3.06 to 3.98 MHz with ss devices and bcs passives, 3.57 to 5.46 MHz with ff devices and wcs passives, and 3.33 to 4.75 and 3.54 to 4.83 MHz at typical with rppd and rhigh at opposite ends of their spread, all inside 3.0 to 5.5 MHz with a phase margin of at least 51.7° (doc/crossings.md). The room is 2% and 0.8% at the two ends, at ss with bcs passives and at ff with wcs passives, so those two crossings set R1 (doc/notes/loop-c2-hold-load.md). device_stress is at most 1.305 V at every crossing, 1.300 to 1.305 V at ss and 1.26 V with either passive corner at both temperature ends, where the top slice's oxide reached 1.41 V before the pump had its output floor (doc/notes/vco-gate-stress-high-supply.md). Kvco still follows rppd by +0.44 at vmid and +0.77 at VH per unit of d ln R, and the sweep's 0.05 V segments beyond the window read Kvco 4 to 8% off the settled curve through the core's own transients (doc/notes/vco-gate-bias-settling.md). These two stand in signoff/pending.

Random jitter is an estimate, not a measurement: ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench (benches/noise.py, `make noise`) runs at the slow corner, where the jitter row binds, with its own fits of the pump's delivered charge gain, the filter and hold, and Kvco at the lock code. It takes the oscillator's impulse sensitivity from one transient of 24 small charge kicks at 200 steps a cycle, and the device noise from .noise at 24 bias points of the cycle (`.options sparse`). It adds the pump's .noise with up and dn on for the PFD overlap, R1, the hold capacitor's kT/C by hand, and the edge noise of 23 stages of the reference buffer, PFD and dividers, and model/budget.py combines them through the sampled loop of model/loop.py. Its decks are plain ngspice files in benches/decks/ with .param defaults. The method, the check against Leeson's formula and what it leaves out are in doc/notes/noise-bench.md, and the phase noise by source is doc/plots/phase_noise_slow.png.

## Sign-off

The project needs the sign-off command `signoff` on the PATH. CI runs it on both configurations in signoff/. signoff/vco_core.toml (kind analog) includes the core's locked row (signoff/vco_core.limits.toml) and checks the drawn core alone. signoff/sarfwd.toml (kind models) includes the specification's limits (signoff/sarfwd.limits.toml), simulates the core from its extraction through its `layout` and `extracted` keys, runs every bench at the typical, slow and fast corners (the logic, drift and reset benches once at typical, the noise bench at slow, and the flow bench once), the model bench also at the four temperature ends that the rows' `at` keys name and over 20 fixed-seed mismatch samples where a row asks for them. Each run plants its faults of tests/faults/ in a copy and checks that its row or check catches them, and ends with one verdict line. Only SIGNOFF PASS is signed off. In the run of b22fbcf both end SIGNOFF PASS: every row of the specification is met at every corner and temperature end where it binds. signoff/pending, which CI prints, also lists the project's own open items: the pump's delivered charge against the design review's target, Kvco's dependence on rppd, the 0.05 V beyond each end of the window where the core's own transients move the benches' Kvco, the CPU budget with room for the benches still to come, the varactor cell that signoff's LVS cannot see, and the quadrature output's rows, which are not built yet. All five faults were caught: the layout fault (the bank's via stacks stop at Metal4) failed LVS, the pump fault took loop_bandwidth down to 1.87 to 2.62 MHz over the three corners, the buffer fault took output_swing down to 77.5 mV at slow (104.8 mV at most), the sampling fault (the pulse taken from the rising reference edge) took sample_after_pump down to -0.34 to -0.69 ns, and the logic fault failed five checks of the logic bench.

### Release run

`signoff run --release` on both configurations, outside CI, on a clean clone of commit b22fbcf (`make setup osdi cosim gds pex`, then six runs at a time), ended SIGNOFF PASS with the release bars for both: vco_core with 6 checks passed, and sarfwd with all 36 rows of the specification met at every corner, temperature end and sample where they bind and its four planted faults caught. Its values.csv equals that of the CI run of the same commit line by line. The project's own items in signoff/pending (the pump's delivered charge, Kvco against rppd, the 0.05 V segments beyond the window, the CPU budget and the varactor cell that signoff's LVS cannot see) are not signoff's rows, so they did not stop either verdict. The quadrature output is not built yet, so its rows (signoff/quadrature.limits.toml) are in no configuration and this run does not judge them, and the noise budget has not yet been reworked for the review's findings J1 to J5. The release run before this one, of commit 4c7298b, came before the temperature-end and sampling rows were added to the limits, and an earlier one, of 90b7f46, ended SIGNOFF FAIL on its faults check, because the sampling fault of that commit stopped the pump bench, which signoff counts as an error rather than a caught fault. That fault now runs on the timing bench, which never stops on it (doc/design_review.rst, Planted faults).

### CPU time

The CPU minutes of each bench are its own figure (cpu_minutes, the user and system time of the bench and its ngspice runs, from the bench's own output). The ledger comes from the clean-clone run of .ci/run on commit b22fbcf, with an empty HOME, six sign-off runs at a time and no decks shared between benches. In that run the vco transient vco_tran_c10 at typical took 7.42 CPU s.

| Bench or check | What it prints or checks | CPU minutes typical / slow / fast | CPU minutes in all |
|---|---|---|---|
| vco_core sign-off | DRC, LVS, extraction, the core bench on the extraction and the bank-via fault | | 0.8 |
| vco | the pump's floor, range, band overlap, buffer swing and device stress over the covering bands | 2.23 / 2.23 / 2.57 | 7.0 |
| model | the block fits at the corner, the hold's share in its pulse, bw_mhz and pm_deg for every covering band, Kvco extreme and duty, and the cold start with the logic | 3.45 / 3.44 / 4.26 | 11.2 |
| model at the temperature ends | the same fits and loop cases at typical at -40 and 125 °C, slow at -40 °C and fast at 125 °C, without the cold start | 3.37 / 3.25 / 3.66 / 3.61 | 13.9 |
| pump | static error, spur at three duties, the sampling pulse's mean timing, preset, pump currents and the delivered charge gain | 4.10 / 4.04 / 3.95 | 12.1 |
| pump samples | the static error on 20 fixed-seed mismatch samples at typical | 0.25 to 0.44 a sample (20) | 6.3 |
| timing | the least sampling gap and end margin over every locked cycle at 40, 50 and 60% duty | 0.43 / 0.41 / 0.58 | 1.4 |
| loop | the settling run, the behavioural and sampled models from the same step, the fitted loop-gain factor | 6.98 / 6.60 / 7.52 | 21.1 |
| cycles | ten reference cycles on transistors, and div6 from its two illegal states | 3.60 / 3.14 / 3.46 | 10.2 |
| noise | the slow corner's own fits, the impulse sensitivity, .noise at 24 bias points, the pump's and the edges' noise, and the budget | 4.90 (slow only) | 4.9 |
| logic | the model's fits at typical and the eleven cases with the logic | 3.64 (typical only) | 3.6 |
| drift | the model's fits and temperature terms at typical, the pump's gain runs at -40 and 125 °C, and the 200 µs ramp | 9.34 (typical only) | 9.3 |
| flow | the logic through OpenROAD-flow-scripts and OpenSTA at the slow and fast corners | 3.32 (once) | 3.3 |
| reset | the logic in Icarus | under 0.1 | under 0.1 |
| fault pump_mirror_ratio | the model bench at three corners on a copy whose pump input diode has twice the fingers | 3.34 / 3.37 / 4.15 | 10.9 |
| fault obuf_second_tail | the vco bench at three corners on a copy whose buffer's second tail has a tenth of its devices | 2.20 / 2.19 / 2.55 | 6.9 |
| fault sample_rising_edge | the timing bench at three corners on a copy whose sampling pulse opens on the rising reference edge | 0.37 / 0.46 / 0.55 | 1.4 |
| fault logic_trial_bit | the logic bench on a copy whose search keeps a trial bit only above 256 | 3.51 (typical only) | 3.5 |

The sarfwd sign-off took 127.5 CPU minutes and the vco_core sign-off 0.8, the two sign-offs 1793 s of wall time (about 30 minutes), and the whole .ci/run 129.1 CPU minutes with make test, the GDS, the extraction and `make klvs`, inside the budget of 200 CPU minutes on this machine. The timing bench and its fault add 2.8 CPU minutes. The transistor decks now save only the vectors they write or measure, and the loop, logic, drift and noise benches run the hold's share and the pump's gain runs only at the two levels around the one tuning voltage they read (doc/notes/ci-run-cost.md). The five-level hold fit runs in the model bench and the pump fault's copies alone. The clean-clone run of d56fac2, which had every figure of this one but the timing bench's, took 122.8 CPU minutes, against 135.5 for 4dae879 before the cuts. vco_tran_c10 took 7.42 CPU s here against 9.57 in the run of 4dae879, but the vco decks of two runs differ by 0.57 to 1.08 times deck by deck with six sign-off runs sharing the machine, so one deck scales the ledger only roughly. The settling deck took 311.9 CPU s at typical here and 300.3 in the run of 4dae879. Scaled by the settling deck to the speed of the run of 4dae879 (124 CPU minutes) and then to the earlier runs' machine, where vco_tran_c10 took about 14 CPU s against 9.57 (1.46 times), this run would take about 180 CPU minutes, against the 170 that the plan asks for with room for the quadrature bench. The budget stands open in signoff/pending (ci_cpu_budget).

## Design

Every block is a hand-written SPICE subcircuit in spice/, one block a file, sized from the gm/ID and delay tables in tables/. The top netlist spice/sarfwd.spice wires them. The oscillator core is drawn (layout/vco_core.py), and every bench that uses it simulates its extraction. The other blocks are simulated as schematics with estimated wire loads. The control logic in rtl/ is synthesisable SystemVerilog: a start-up sequencer with a binary band search, lock and loss-of-lock detection, drift tracking and a register block. The transistor benches drive the band code, enables and preset directly, and the logic runs against the fitted loop model.

The loop model lives in model/: the Verilog-A oscillator (vco.va), the behavioural blocks (blocks_behav.spice), the behavioural loop decks (loop_deck.py for the settling run, cosim_deck.py for the loop with the logic through d_cosim and Verilator), and the sampled loop in z (loop.py), which gives the closed-loop bandwidth and phase margin from the pump charge per cycle, the filter's response at the sampling instant, the charge sharing with the hold capacitor and the zero-order hold. The benches in benches/ fit the model at each corner from short transistor runs.

The oscillator model covers the whole bank as a tank, 1/f² = P(code) + (1 + g1·d + g2·d²)·Q(vtune), with d = code - code_ref. Q is a cubic through one code's whole tuning curve (the code nearest 6.0 GHz, run from 0.15 V to VDD - 0.15 V), continued by straight lines beyond VL and VH. P is a quadratic in the code with weights of their own for bits 4 and 3, and g1 and g2 bend the tuning swing with the code, all fitted with Q held to codes 0, 8, 16, 24 and 31 at VL, vmid and VH (doc/notes/model-bank-swing.md). The fit fails when it misses any point inside the window by more than 3 MHz, and prints its worst miss either way. Temperature enters as a voltage, (T - 27 °C)/100 °C, that moves the centre frequency and the tuning swing by quadratics fitted from oscillator runs at -40, 27 and 125 °C.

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

## Logic through the flow

The flow bench (benches/flow_bench.py, `make flow`) runs the logic through the ihp-sg13g2 platform of OpenROAD-flow-scripts with flow/run.sh, flow/config.mk and the constraints in flow/sarfwd_ctrl.sdc, and writes only under its own run folder (build/flow for a hand run). Both clocks are timed at 300 MHz, because the free-running oscillator can reach 6.8 GHz and fb is a 24th of it, with a 5% derate. The routed block is then loaded in OpenSTA once with the slow and once with the fast Liberty, each with the flow's extracted parasitics (flow/sta.tcl), and the bench prints the worse setup and hold slack of the two corners, the detailed router's remaining violations, and the cell count, area and power. The kit's slow Liberty is at 1.08 V and 125 °C, below the specification's 1.14 V. The flow's own `make lvs` fails as installed, so the run stops at the final GDS and the logic has no LVS. doc/plots/logic_layout.png is drawn from the routed GDS by benches/plot_logic_layout.py. The setup margin at the slow corner depends on the synthesis settings and on the placement that the flow reaches, and two runs of the flow bench (`signoff sim signoff/sarfwd.toml flow`) of commit ab5933c, side by side, gave the same slacks to the picosecond (doc/notes/logic-flow-setup-slack.md).

## Drawn oscillator core

layout/vco_core.py draws the core with gdstk from the kit's PCells, which it generates through the klayout module (`make gds` writes build/gds/vco_core.gds, which is never committed). The pair is one ABBA row of four units of 30 µm, the tank runs on TopMetal1 with TopMetal2 over it to the coil's landing at the top edge, the varactor slices and the bank are mirrored about the centre line, each bank switch sits between its two capacitors, the tail mirror lies at the bottom away from the tank, and a substrate ring and tap strips hold vss. Each varactor is the kit's rfnmos cell with its own guard ring, and the substrate ring's diffusion is broken for 1 µm so that the kit's LVS does not take the whole core for an RF device. The coil stays outside the cell as its pi model. doc/plots/vco_core_layout.png is drawn from the GDS by the same script (`python3 layout/vco_core.py GDS --png PNG`).

signoff/vco_core.toml (kind analog) checks the cell alone with the kit's KLayout DRC deck, Magic and Netgen for LVS, and Magic's extraction with capacitance only, and runs the core bench (benches/core.py) on the extraction with the coil model, the bias block, and the output buffer and the first divider as load. `make pex` takes Magic's netlist (`signoff extract`, one line a finger) and writes build/pex/vco_core.spice with each set of identical fingers as one device with m, which both configurations simulate through their `extracted` key. It gives the same frequencies as Magic's own netlist to 0.1 MHz, and the core bench takes 0.5 CPU minutes a corner on it against 0.85 on Magic's. Every simulation runs with `.options rshunt=1e12`, because the extraction leaves each rppd body on a floating node and one run on it diverged (doc/notes/core-floating-bodies.md).

At typical, extraction moved the range down by 2.7% at the bottom and 5.3% at the top (core bench, hand runs), and Kvco down by about a tenth (doc/notes/core-extraction-shift.md). The bank was redrawn to halve the parasitics on its bit nodes (doc/notes/core-bank-parasitics.md), bit 4's units went from 2.53 to 2.48 µm to restore the carry from code 15 to 16, the fixed capacitor was re-centred from 170 to 148 fF, and the pump's untrimmed current went from 370 to 410 µA to keep the loop bandwidth inside its limits (doc/notes/loop-bandwidth-extracted.md), later to 350 µA with R1 at 8.05 kΩ under the pump's new reference (doc/notes/crossings-loop-bandwidth.md), and R1 to 8.86 kΩ for the temperature ends (doc/notes/loop-temperature-range.md). With the rfnmos varactors and the route load, the bank's capacitors were scaled by 6% in area (bit 4's units 2.555 µm) and the fixed capacitor went to 136 fF (doc/notes/core-varactor-card.md).

## Getting started

The machine needs ngspice 45 (with its vlnggen script), OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, g++, Magic, Netgen, KLayout with its Python module, the `signoff` command, python3 with pip, and the IHP SG13G2 kit under $PDK_ROOT. Two commands do the whole set-up and run:

```
make loop    # installs the Python packages, compiles the oscillator model, draws and extracts the core, runs the settling run at typical and draws doc/plots/lock_typical.png
make test    # installs the Python packages, compiles the oscillator model and the logic for d_cosim, runs the tests
```

`make gds` draws the core, `make pex` extracts it, and `make klvs` runs the kit's KLayout LVS on it and checks the varactors' rfmode. `make vco`, `make pump`, `make model`, `make cycles`, `make logic`, `make drift` and `make reset` run the other benches at typical, `make flow` runs the logic through the OpenROAD flow and draws doc/plots/logic_layout.png, `make noise` runs the noise bench at slow and draws doc/plots/phase_noise_slow.png, `make model` also draws the cold start at typical (doc/plots/start_typical.png), `make core` runs the drawn core's own sign-off, and `make signoff` runs both sign-offs. A hand run of a bench outside signoff (`python3 benches/vco.py`) simulates the schematic core, or the extracted one with SARFWD_EXTRACTED=1. The benches that run the model build the compiled oscillator and the logic's library themselves when a fresh clone lacks them. The tests lint the logic with `verilator --lint-only -Wall`, read and synthesise it with Yosys's read_slang, and run a short functional test of it in Icarus. `make crossings` runs the model, pump and vco benches at the crossings of the specification's ranges and at typical with rppd and rhigh at opposite ends of their spread, and the vco bench alone at ss and 1.26 V with wcs passives at -40 °C and with bcs passives at -40 and 125 °C, and at typical at -40 °C and 1.26 V (outside CI), and writes doc/crossings.md. A hand run takes sheet resistances apart from the kit's res corner through SARFWD_SHEETS (for example `rppd=234 rhigh=1700`, in Ω/sq), which the hand header writes as .param lines after the kit's resistor library, because ngspice takes the last value of a parameter also in the models before it. CI (.ci/run) installs what it uses, runs `make test`, builds the GDS and the extracted netlist, runs `make klvs`, then runs `signoff run` on signoff/vco_core.toml and on signoff/sarfwd.toml, prints their CPU minutes, and fails on SIGNOFF FAIL or ERROR from either.

## Design notes

- The varactors are sg13_lv_nmos devices drawn with the kit's rfnmos cell and simulated with its card (rfmode=1). The kit's accumulation varactor is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide NMOS serves, in inversion mode. Their gates are AC-coupled from the tank through cap_cmim and biased through rppd at 0.65, 0.85 and 1.10 V (taps 13, 17 and 22 of the bias string), so that the top slice's oxide stays within 1.32 V with vtune at the pump's limits (doc/notes/vco-gate-stress-rails.md, doc/notes/vco-kvco-flatness.md). At ss and 1.26 V vg2 and the gate swing are at their largest, so the pump has an output floor. While dn alone is on, a source follower holds its output near (VDD - Vgs)/4, where Vgs is that of a small replica of the follower, and the vco bench takes its lower stress point from the pump_floor deck at each corner (0.172, 0.167 and 0.193 V at typical, slow and fast, doc/notes/vco-gate-stress-high-supply.md). signoff's LVS cannot tell the rfnmos cell from a plain one, so `make klvs` runs the kit's KLayout LVS on the core in CI and checks that the varactors, and only they, come out at rfmode=1 (doc/notes/core-varactor-card.md).
- The pump steers its current with switches held in saturation. Their gates swing between the rails and biased levels (vglp and vghn), so the source nodes stay still while out and dummy move, and dummy has 2 pF. The pump delivers 0.87 to 1.03 of its DC current per unit of phase error from 25 to 200 ps at every corner, against 0.67 to 0.99 before, short of the 0.95 to 1.05 aimed for after six recorded attempts (doc/notes/pump-delivered-charge.md).
- The model takes its pump gain from the delivered charge, not the DC current (doc/notes/model-loop-gain.md). The pump's input mirrors the oscillator tail's reference, a diode's Vgs across rppd, and R1 is rppd too, so Icp·R1 follows that Vgs and a ratio of like resistors, with no temperature coefficient of a second resistor type, and Icp rises where the tail runs high and Kvco low (doc/notes/pump-reference-like-resistors.md). The varactor gate biases come from generators of their own, which keep Kvco flat across the window at ss and -40 °C and at ff and 125 °C (doc/notes/vco-kvco-cold.md), and vg2's generator holds its diode within 8 mV of vmid down to 1.14 V at ss (doc/notes/bias-vg2-headroom.md). R1 is 8.53 kΩ and the pump runs at about 350 µA untrimmed at typical, which places the loop bandwidth inside its limits at the three corners and the four temperature ends with a phase margin of at least 50° (doc/notes/loop-temperature-range.md). The oscillator tail has a reference of its own, a diode's Vgs across rppd, which keeps the tank amplitude and Kvco closer together over corners (doc/notes/vco-kvco-corners.md).
- The tank's route to the output buffer and the first divider is loaded with 12 fF a side of estimated TopMetal2 (spice/tank_route.spice, doc/notes/core-tank-route.md) until those blocks are drawn.
- The bank fit gives bit 4 a weight of its own beyond the quadratic in the code, from codes 0, 8, 16, 24 and 31 and the lock code, because with the rfnmos varactors and the scaled bank the carry from 15 to 16 missed the quadratic by up to 3.3 MHz.
- The hold switch's two gates are driven alike from one pulse, and the model takes the switch from the share of a step between filter and hold that one real pulse removes (benches/decks/hold_share.sp, at five levels from VL to VH), not from the switch held on (doc/notes/sh-switch-pulse.md).
- The filter and the hold node are preset from switched rppd dividers of their own, so the preset no longer loads the bias string (doc/notes/preset-source.md).
- The divide-by-6 ring corrects itself from its two illegal states (doc/notes/div-illegal-states.md).
- Drift tracking waits 256 cycles after the start of acquisition, as after a step, because C1 swings below VL while the loop pulls in from the free-running phase, and an early step put the loop one code off (doc/notes/acquire-bank-step.md).
- The behavioural blocks of the logic runs are leaner than those of the settling run, and the oscillator bounds its step at each fb edge, so a 200 µs ramp steps at the reference rate (doc/notes/model-logic-run-cost.md).
- The extracted core is Magic's netlist with its identical fingers merged into devices with m, which halves the core's CPU time and gives the same frequencies. The rppd bodies come out on floating nodes, so every run has 1 TΩ from each node to ground (doc/notes/core-floating-bodies.md). Magic does not carry rfmode, and signoff puts rfmode=1 back on the varactors from the schematic, finger by finger (doc/notes/core-varactor-extraction.md). A finger with no extracted source area keeps a token 1e-24 m², so the kit's subcircuit does not recompute its junctions from w and ng.
- The bank switches are contacted on half of each finger only, sources below and drains above, which cut the coupling across bit 4's switch from 8.2 to 1.2 fF. The diffusion this leaves uncontacted may add about 3.5% to the switch's on-resistance, which the capacitance-only extraction does not show (doc/notes/core-bank-parasitics.md).
- Design failures met on the way are kept in doc/notes/, and the review findings with the test that covers each are in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil model and the top sarfwd.spice |
| layout/ | the core's layout script (vco_core.py) and the finger merge of its extraction (merge_fingers.py) |
| rtl/ | the control logic in SystemVerilog, one module a file |
| model/ | the model alone: the Verilog-A oscillator, the behavioural blocks, the loop decks, the d_cosim wrapper of the logic (ctrl_cosim.v), the sampled loop loop.py and the noise budget budget.py |
| benches/ | every bench and every fit that runs transistors (vco, core, pump, model, loop, cycles, logic, drift, reset, the fits, the cold start, the divider chain), the flow bench, the timing bench, the plain ngspice decks in decks/ (the noise bench's, the timing bench's, the hold's share in its pulse and the pump's floor), the measurement modules, the crossings runner, plot scripts and hand-run checks |
| flow/ | the logic's run through OpenROAD-flow-scripts: run.sh, config.mk, the constraints sarfwd_ctrl.sdc and the per-corner timing script sta.tcl |
| tables/ | gm/ID and delay tables with their generator |
| signoff/ | sarfwd.toml and vco_core.toml, the locked limits and the pending list |
| tests/ | pytest for the measurement code, the model and the logic, cases/ (with the logic's Icarus test), and the planted faults in faults/ |
| doc/ | datasheet, design_review.rst, crossings.md, notes/ on design failures, plots/ |
