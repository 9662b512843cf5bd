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

Figures from one run of .ci/run on a clean clone of main at commit 52b8b48 (`signoff run` on signoff/vco_core.toml and on signoff/sarfwd.toml). Clean-clone runs of e389237, c7adfa0, ffe4fbc, a4a48a7, 17313b5, 297e237 and 9e01268, whose benches and circuits are the same, gave every row and check the same figure (the last four share decks that several benches build alike, which changes no figure). The oscillator core is its extraction from the layout, capacitance only, and every other block is its schematic with estimated wire loads. The vco, pump and cycles benches are transistor runs. The model bench fits the loop model at each corner from short transistor runs and judges bandwidth and phase margin with the sampled loop of model/loop.py. The loop bench is the settling run with the oscillator and dividers behavioural (fitted at the corner), followed by the model's own run of the same step. The model bench also runs a cold start with its own fits and the logic through d_cosim and Verilator, the logic and drift benches run the model fitted at typical with the logic, and the reset bench runs the logic in Icarus. The limits are the specification's.

The drawn core alone (signoff/vco_core.toml, SIGNOFF PASS):

| Check or row | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| drc | errors in the kit's KLayout deck (density rules are not run on this cell, antenna rules are not run) | 0 | 0 | | |
| lvs | Magic and Netgen against spice/vco_core.spice | match | 69 devices and 15 ports match | | |
| pex | wiring capacitance of the cell (fF) | | 398.1 | | |
| core_range | least of 1 - f_low/5.85 GHz and f_high/6.15 GHz - 1 (%) | at least 0 | 5.12 | 3.03 | 3.02 |
| core_range_margin (stretch) | the same | at least 3 | 5.12 | 3.03 | 3.02 |
| | code 31 at VL, f_low (GHz) | | 5.500 | 5.329 | 5.673 |
| | code 0 at VH, f_high (GHz) | | 6.465 | 6.336 | 6.574 |
| fault | bank vias stopped at Metal4 (tests/faults/vco_core_bank_via.patch) | caught | caught by lvs | | |

The cell is 120 by 113 µm (13,574 µm² from the LVS check). Each tank node carries 49.7 fF (tp) and 50.2 fF (tn) of extracted wiring capacitance, of which 4.3 fF lies between tp and tn, against the 15 fF a side that the schematic estimated.

The whole PLL (signoff/sarfwd.toml, SIGNOFF OPEN):

| Row | Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency in the window (GHz) | at most 5.85 | 5.496 | 5.325 | 5.669 | vco |
| range_high | highest frequency in the window (GHz) | at least 6.15 | 6.465 | 6.337 | 6.572 | vco |
| band_overlap | least overlap of adjacent bands (% of step) | at least 30 | 89.5 | 79.2 | 93.1 | vco |
| output_swing | least differential swing at the buffer (mV) | at least 300 | 531 | 406 | 637 | vco |
| device_stress (stretch) | largest thin-oxide voltage, window and pump limits (V) | at most 1.32 | 1.253 | 1.190 | 1.312 | vco |
| loop_bandwidth | closed-loop bandwidth, every covering band, Kvco extreme and duty (MHz) | 3.0 to 5.5 | 3.51 to 4.97 | 3.24 to 4.77 | 3.60 to 5.04 | model |
| phase_margin | least phase margin over the same cases (deg) | at least 50 | 58.7 | 58.2 | 57.4 | model |
| lock_time, lock_time_corners (stretch) | CONTROL write with enable to the lock flag, band search included (µs) | at most 10 | 6.26 | 6.23 | 6.14 | model |
| drift_slips, drift_searches, drift_lock_drops | cycle slips, searches started and falls of lock over the 200 µs ramp from 125 to -40 °C | 0 | 0, 0, 0 | | | drift |
| drift_band_steps (stretch) | bank steps over that ramp | at least 1 | 1 | | | drift |
| reference_spur | spur from the tone on vtune, worst of 40, 50 and 60% duty (dBc) | at most -42 | -70.1 | -66.2 | -73.3 | pump |
| static_phase_error | worst of VL, vmid, VH (ps) | at most 150 | 18.4 | 25.7 | 21.6 | pump |
| static_phase_error_mismatch | 20 fixed-seed samples at typical (ps) | at most 150 | 13.9 to 36.3 | | | pump |
| lock_typical, lock_corners | residual offset, last 20 cycles (ps) | at most 150 | 8.9 | 8.5 | 11.6 | loop |
| lock_typical_ripple, lock_corners_ripple | peak-to-peak, last 20 cycles (ps) | at most 10 | 0.89 | 1.20 | 0.55 | loop |
| model_agreement | largest difference of the model's and the settling run's phase error, share of the step (%) | at most 20 | 7.3 | 14.5 | 7.7 | loop |
| lock_typical_count, lock_corners_count | cycles per fb period, difference from 24 | 0 | 0 | 0 | 0 | cycles |
| lock_typical_correction, lock_corners_correction | C1 move against the starting error (mV) | at least 1 | 3.32 | 2.01 | 4.94 | cycles |
| power, power_corners (stretch) | supply power in lock (mW) | at most 30 | 11.6 | 9.0 | 14.7 | cycles |
| logic_bench | failed checks of the logic bench | 0 | 0 | | | logic |
| logic_cases | cases run | at least 5 | 11 | | | logic |
| logic_reset | outputs unknown after reset | 0 | 0 | | | reset |

Every drift row binds at typical, where the specification defines the ramp, so the drift bench runs there alone.

Other figures of the same run:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Band step (MHz) | 29.8 | 33.7 | 26.0 | vco |
| Kvco as the chord from VL to VH of each covering band, short runs (MHz/V) | 148 to 173 | 155 to 177 | 141 to 166 | vco |
| Kvco over the covering bands between VL and VH, from the fitted bank (MHz/V) | 140 to 184 | 139 to 192 | 133 to 172 | model |
| Worst miss of the bank fit inside the window (MHz) | 1.5 | 2.1 | 1.1 | model |
| Range margin below 5.85 / above 6.15 GHz (%) | 6.0 / 5.1 | 9.0 / 3.0 | 3.1 / 6.9 | vco |
| Lock code and vtune at 6.0 GHz, between VL, vmid and VH | 13, 0.549 V | 8, 0.471 V | 19, 0.711 V | vco |
| Search end code, and vtune in lock, on a cold start | 14, 0.714 V | 8, 0.491 V | 18, 0.519 V | model |
| Least tank amplitude over the covering bands (V) | 0.63 | 0.59 | 0.69 | vco |
| Least start-up gain gm·Rp, codes 0, 8, 16, 24 and 31 | 3.81 | 3.08 | 4.54 | vco |
| Untrimmed pump up / down current at vmid (µA) | 412 / 408 | 342 / 341 | 501 / 490 | model |
| Up/down mismatch, worst of VL and VH (%) | 3.5 | 2.7 | 5.4 | pump |
| PFD overlap of up and dn in lock (ns) | 0.47 | 0.66 | 0.34 | pump |
| Phase window threshold, fb late / early (ns) | 0.63 / 0.63 | 0.79 / 0.81 | 0.48 / 0.49 | model |
| Filter fit R1 / C1 / C2 / C_hold (kΩ, pF) | 6.80 / 40.1 / 1.52 / 0.58 | 7.63 / 44.1 / 1.67 / 0.62 | 6.07 / 36.1 / 1.37 / 0.53 | model |
| Divider chain delay at the lock code's amplitude (ps) | 549 | 733 | 438 | model |
| Settling from 300 ps to within 20 ps (ns) | 488 | 392 | 512 | loop |
| Sampled model's own agreement with the settling run (%) | 5.7 | 18.2 | 9.4 | loop |
| Ten-cycle run, phase error start / end (ps) | 50.2 / 22.3 | 50.7 / 39.7 | 50.2 / 31.3 | cycles |
| Clocks for div6 to divide by 6 from 010 or 101 | 6 | 6 | 6 | cycles |

The vco bench runs codes 0, 16 and 31 at the pump's limits, VL, vmid and VH, and every other code near the range at VL, vmid and VH. Its rows use no Kvco, so it fits no cubic. It prints the chord from VL to VH of each covering band instead, labelled as a chord, which reads up to about 4 MHz/V low because a short run reads the top of the window up to about 1.5 MHz low (doc/notes/vco-probe-settling.md, doc/notes/vco-bench-runs.md). The loop's Kvco comes from the model bench's fitted bank.

The logic bench runs eleven cases at typical, every one passed: reset with fb stopped and a clean start after it, register write and read-back of every register, two bank steps in lock with no drop of lock, loss of lock and restart through Bias with auto_restart, targets half a count above and below 256 at code 16's trial, targets a quarter step inside code 0 and code 31 (locked there, no cal_fail), and targets 3% beyond each end of the bank (cal_fail, the code held at 0 or 31). The drift bench starts from code 12 at 125 °C, whose lock vtune of 0.498 V lies above VL (0.394 V), takes one step to code 13 as it cools, and ends at 0.508 V. Its temperature terms come from oscillator runs at -40, 27 and 125 °C at the typical process and supply.

The plots in doc/plots/ come from the same run: tuning curves at typical on the extracted core (tuning_typical.png), the settling run at typical beside the model's runs (lock_typical.png), bandwidth and phase margin against Kvco over the bands at the three corners (loop_bandwidth.png), and the cold start at typical with its band search (start_typical.png). vco_core_layout.png is the layout of the same commit.

At the crossings of the specification's ranges (slow and cold, fast and hot at 1.14 V, and the passives against the transistors) every block worked on the schematic, but the model bench's bandwidth left its limits, from 2.70 to 5.89 MHz (doc/crossings.md, doc/notes/crossings-loop-bandwidth.md). These crossing runs were made on the schematic core before the model bench moved to the bank fit and before the pump current was raised, and were not repeated. This is listed in signoff/pending.

Random jitter and phase noise are not estimated yet (the noise bench is not built). The simulations are noiseless, and no figure here is a jitter figure.

## Sign-off

The project needs the sign-off command `signoff` on the PATH. CI runs it on both configurations in signoff/. signoff/vco_core.toml (kind analog) includes the core's locked row (signoff/vco_core.limits.toml) and checks the drawn core alone. signoff/sarfwd.toml (kind models) includes the specification's limits (signoff/sarfwd.limits.toml), simulates the core from its extraction through its `layout` and `extracted` keys, runs every bench at the typical, slow and fast corners (the logic, drift and reset benches once, at typical) and over 20 fixed-seed mismatch samples where a row asks for them. Each run plants its faults of tests/faults/ in a copy and checks that its row or check catches them, and ends with one verdict line. Only SIGNOFF PASS is signed off. The present runs end SIGNOFF PASS for vco_core and SIGNOFF OPEN for sarfwd: every row not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason, and CI prints that list. All three faults were caught: the layout fault (the bank's via stacks stop at Metal4) failed LVS with every bit node split, the pump fault took loop_bandwidth down to 1.76 MHz at slow, and the logic fault failed three checks of the logic bench.

### CPU time

The CPU minutes of each bench are its own figure (cpu_minutes, the user and system time of the bench and its ngspice runs, from the bench's own output). The ledger comes from the clean-clone run of .ci/run on commit 9e01268 (run H, the final run), which took 66.9 CPU minutes in all: 65.5 for the sarfwd sign-off, 0.9 for vco_core's (its DRC, LVS, extraction and fault included), and about 0.5 for make test, the GDS and the extraction. This meets the budget of 150 CPU minutes for this release. The sign-offs took 20.2 minutes of wall time on 8 cores, four jobs at a time. signoff times DRC, LVS and extraction in wall seconds only, so their CPU minutes are not given apart.

Runs G (297e237) and H (9e01268) ran the same benches and circuits as run F on a faster machine: after run F only the README, a note, the design review and the shared-run tests changed. Run G's values.csv gives every row the figure in the tables above, compared at the tables' precision (run F's values.csv was not kept on this machine, so no byte comparison was made), run H's is byte for byte run G's, and in both all three faults were caught with the figures given under Sign-off. The same vco transient (vco_tran_c10 at typical) took 8.3 CPU s in run H against 26.4 in run F, and the unchanged ten-cycle deck at typical 257.8 CPU s against 427.0. The budget is therefore met on this machine with a wide margin, but the same work took 155.4 CPU minutes on run F's machine and would miss 150 there again.

Decks that several benches (and the faults' copies of the project) build alike are simulated once in each sign-off run and shared (benches/shared_runs.py, doc/notes/shared-runs.md). A bench's CPU minutes therefore depend on which bench reached a shared deck first. The last column gives the decks that each bench took from other runs, with the CPU minutes that they cost where they ran. Run H shared 151 decks worth 12.5 CPU minutes, so the same work unshared would have taken about 79.

| Bench or check | Run | What it prints or checks | CPU minutes a corner (typical / slow / fast) | CPU minutes in all | Decks taken from other runs (their CPU minutes there) |
|---|---|---|---|---|---|
| drc, lvs, pex (vco_core) | KLayout, Magic and Netgen through signoff | DRC errors, the LVS match and area, the extracted netlist and its wiring capacitance | | inside the 0.9 of the vco_core run | |
| core (vco_core) | benches/core.py | range_margin_pct, f_low and f_high, and the extracted wiring capacitance on tp and tn | 0.20 / 0.17 / 0.18 | 0.55 | none |
| faults (vco_core) | tests/faults/vco_core_bank_via.patch | lvs on a copy whose bank vias stop at Metal4 | | inside the 0.9 of the vco_core run | |
| vco | benches/vco.py | range, band overlap, buffer swing and device stress over the bands that cover 5.85 to 6.15 GHz, chords from VL to VH, tank amplitude, start-up gain, core and buffer power | 2.8 / 2.6 / 3.0 | 8.4 | none |
| model | benches/model.py | the block fits at the corner (the bank fit, pump currents, PFD overlap, sampling pulse at three duties, filter and hold, window and phase window thresholds, divider chain), bw_mhz and pm_deg for every covering band at its lowest and highest Kvco and at 40, 50 and 60% duty, and the cold start from 0 V with the logic (lock_us) | 2.2 / 1.7 / 1.9 | 5.8 | none |
| pump | benches/pump.py | static phase error by charge balance at VL, vmid and VH, the reference spur at three duties, sampling margins, the preset case from 0 V and VDD, the pump currents and the delivered charge per unit of phase error from 25 ps to 1 ns either way (printed, not judged) | 1.3 / 1.4 / 1.7 | 4.4 | 9 (0.4) |
| pump samples | benches/pump.py with mismatch | the static phase error alone, 20 fixed seeds at typical | 0.19 to 0.35 a sample | 5.3 | none |
| loop | benches/loop_bench.py | the settling run (transistor refbuf, PFD, pump, filter, sample-and-hold, bias and window around the fitted oscillator and dividers), then the all-behavioural model and the sampled model from the same step | 6.0 / 5.7 / 6.6 | 18.4 | 35 (2.0) |
| cycles | benches/cycles.py | ten reference cycles with every block on transistors, started in lock: cycle count, correction on C1 and supply power; div6 from its two illegal states | 4.6 / 5.4 / 5.8 | 15.7 | 12 (0.9) |
| logic | benches/logic_bench.py | the model's fits at typical and the eleven cases with the logic: failures and cases | 1.0 (typical only) | 1.0 | 18 (1.7) |
| drift | benches/drift.py | the model's fits and the temperature terms at typical, and the 200 µs ramp: slips, searches, lock_drops and band_steps | 3.1 (typical only) | 3.1 | 17 (1.7) |
| reset | benches/reset.py | the logic in Icarus, reset with fb stopped and with fb running: unknown_outputs | under 0.1 | under 0.1 | |
| fault pump_mirror_ratio | tests/faults/pump_mirror_ratio.patch | loop_bandwidth (the model bench) at the three corners on a copy whose pump input diode has twice the fingers | 0.65 / 0.55 / 0.77 | 2.0 | 42 (4.1) |
| fault logic_trial_bit | tests/faults/logic_trial_bit.patch | logic_bench on a copy whose search keeps a trial bit only above a count of 256 | 0.99 (typical only) | 0.99 | 18 (1.7) |

Earlier runs of the same benches with shared decks, every one green with every row and check at the same figure (byte for byte in values.csv from run D to run F, and between runs G and H):

- Run E, a4a48a7 (before a cleanup of simrun's error check and of the shared-run tests): 148.9 CPU minutes (145.6 for sarfwd, 2.3 for vco_core), 45 minutes of sign-off wall time, 151 decks shared worth 32.2. By bench: vco 19.2, model 15.6, pump 24.6 (samples 12.8), loop 38.0, cycles 26.4, logic 3.0, drift 9.6 and faults 8.1.
- Run F, 17313b5: 155.4 (151.5 for sarfwd, 2.8 for vco_core), 46.5 minutes, 151 decks shared worth 35.9, which missed the budget. By bench: vco 22.9, model 17.0, pump 25.8 (samples 13.2), loop 37.7, cycles 25.9, logic 2.8, drift 10.3 and faults 8.3.
- Run G, 297e237, on a faster machine: 65.7 (64.1 for sarfwd, 0.9 for vco_core), 19.4 minutes, 151 decks shared worth 13.4. By bench: vco 8.5, model 6.5, pump 10.7 (samples 5.5), loop 17.1, cycles 13.7, logic 1.0, drift 3.5 and faults 2.6.

What separates runs E to H is the machine's speed. The same vco transient took 20.4, 26.4, 8.0 and 8.3 CPU s in runs E to H, and 22.2, 12.6 and 16.6 in runs B to D. The ten-cycle deck at typical took 430.7, 427.0, 236.8 and 257.8 CPU s, and 333.6, 320.1 and 381.8 in runs B to D. Unshared, runs E to H would have taken about 181, 191, 79 and 79, against 131.7 to 171.5 for runs B to D with the same decks.

Earlier runs of the same benches without shared decks, every one green with every row and check at the same figure:

- Run A, e389237, eight jobs at a time: 188.7 CPU minutes (185.2 for sarfwd, 2.5 for vco_core), 34 minutes of sign-off wall time. By bench: vco 23.4, model 18.3, pump 27.6 (samples 13.1), loop 41.0, cycles 29.1, logic 7.3, drift 15.2 and faults 22.2.
- Run B, 52b8b48, four jobs at a time: 131.7 (128.4, 2.3), 37.7 minutes. By bench: vco 19.2, model 13.8, pump 21.2 (samples 10.2), loop 27.9, cycles 18.0, logic 3.9, drift 11.7 and faults 12.1.
- Run C, c7adfa0: 128.4 (126.4, 1.3), 37.4 minutes. By bench: vco 12.2, model 10.5, pump 18.1 (samples 8.9), loop 33.8, cycles 21.6, logic 5.1, drift 9.8 and faults 14.7.
- Run D, ffe4fbc: 171.5 (169.2, 1.5), 53 minutes, which missed the budget. By bench: vco 17.0, model 14.8, pump 25.5 (samples 12.4), loop 37.9, cycles 25.6, logic 6.0, drift 14.0 and faults 27.5.

Between runs A and B, signoff went from eight jobs at a time to four (`signoff run -j 4` in .ci/run, fewer on a smaller machine): the same vco transient took 20.1 CPU s alone, 21.8 with four copies at once and 25.2 with eight. The rest of the spread between runs is the machine's own speed: the logic bench's unchanged decks took 7.3, 3.9, 5.1 and 6.0 CPU minutes in runs A to D.

The work behind the cut (finding G3 of doc/design_review.rst):

- The cold start runs in the model bench on the fits that the bench already holds, and the start bench is gone. Its fits had repeated the model bench's, about 5 CPU minutes a corner.
- A charge-balance segment lasts one reference cycle instead of two, and a mismatch sample leaves out the pump currents, which no row judges there. A sample cost 0.5 to 0.7 CPU minutes in run E against 1.06 before (doc/notes/pump-balance-cycles.md).
- The vco bench no longer runs the seven-point curves of three bands, which served only Kvco figures, and the lock band's guide measures three cycles from 0.75 ns instead of six from 2.5 ns (doc/notes/vco-bench-runs.md).
- The cycles bench finds its placement fb edge and the open-loop frequency in the first part of the ten-cycle run itself, so the separate probe run is gone where no trim is needed (typical). Slow and fast still trim and start again (doc/notes/cycles-probe-run.md).
- div6's recovery from its illegal states is run by the cycles bench, so the pump fault's reruns of the model bench no longer repeat it.
- Decks that several benches build alike are simulated once in each sign-off run: the fits at typical of the model, logic and drift benches, the lock band's runs of the loop, pump and cycles benches, and the faults' decks that their patches do not reach (doc/notes/shared-runs.md).
- The settling run keeps its 0.9 µs. The transistor loop relaxes to its static error with about 245 ns, and a run stopped 20 cycles after the offsets enter the 20 ps band reads a residual of 19.9 ps and a ripple of 4.6 ps at typical, against 8.9 and 0.9 ps at 0.9 µs. The step to the next band code stays fitted for the settling run too, because the card's default step moved its ripple from 0.89 to 0.50 ps.

The row figures that moved are the lock correction (3.30, 2.03 and 5.00 mV before, 3.32, 2.01 and 4.94 mV now, doc/notes/cycles-probe-run.md), the static phase error (by at most 0.16 ps, doc/notes/pump-balance-cycles.md) and the output swing (by about 1 mV, doc/notes/vco-bench-runs.md). Every other row reads as before.

A whole transistor loop costs about 45 CPU minutes per simulated microsecond, so the settling run and the ten-cycle run stand in for it, as the specification allows above 30 minutes a corner.

## Design

Every block is a hand-written SPICE subcircuit in spice/, one block a file, sized from the gm/ID and delay tables in tables/. The top netlist spice/sarfwd.spice wires them. The oscillator core is drawn (layout/vco_core.py), and every bench that uses it simulates its extraction. The other blocks are simulated as schematics with estimated wire loads. The control logic in rtl/ is synthesisable SystemVerilog: a start-up sequencer with a binary band search, lock and loss-of-lock detection, drift tracking and a register block. The transistor benches drive the band code, enables and preset directly, and the logic runs against the fitted loop model.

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

## Drawn oscillator core

layout/vco_core.py draws the core with gdstk from the kit's PCells, which it generates through the klayout module (`make gds` writes build/gds/vco_core.gds, which is never committed). The pair is one ABBA row of four units of 30 µm, the tank runs on TopMetal1 with TopMetal2 over it to the coil's landing at the top edge, the varactor slices and the bank are mirrored about the centre line, each bank switch sits between its two capacitors, the tail mirror lies at the bottom away from the tank, and a substrate ring and tap strips hold vss. Each varactor is the kit's rfnmos cell with its own guard ring, and the substrate ring's diffusion is broken for 1 µm so that the kit's LVS does not take the whole core for an RF device. The coil stays outside the cell as its pi model. doc/plots/vco_core_layout.png is drawn from the GDS by the same script (`python3 layout/vco_core.py GDS --png PNG`).

signoff/vco_core.toml (kind analog) checks the cell alone with the kit's KLayout DRC deck, Magic and Netgen for LVS, and Magic's extraction with capacitance only, and runs the core bench (benches/core.py) on the extraction with the coil model, the bias block, and the output buffer and the first divider as load. `make pex` takes Magic's netlist (`signoff extract`, one line a finger) and writes build/pex/vco_core.spice with each set of identical fingers as one device with m, which both configurations simulate through their `extracted` key. It gives the same frequencies as Magic's own netlist to 0.1 MHz, and the core bench takes 0.5 CPU minutes a corner on it against 0.85 on Magic's. Every simulation runs with `.options rshunt=1e12`, because the extraction leaves each rppd body on a floating node and one run on it diverged (doc/notes/core-floating-bodies.md).

At typical, extraction moved the range down by 2.7% at the bottom and 5.3% at the top (core bench, hand runs), and Kvco down by about a tenth (doc/notes/core-extraction-shift.md). The bank was redrawn to halve the parasitics on its bit nodes (doc/notes/core-bank-parasitics.md), bit 4's units went from 2.53 to 2.48 µm to restore the carry from code 15 to 16, the fixed capacitor was re-centred from 170 to 148 fF, and the pump's untrimmed current went from 370 to 410 µA to keep the loop bandwidth inside its limits (doc/notes/loop-bandwidth-extracted.md). With the rfnmos varactors and the route load, the bank's capacitors were scaled by 6% in area (bit 4's units 2.555 µm) and the fixed capacitor went to 136 fF (doc/notes/core-varactor-card.md).

## Getting started

The machine needs ngspice 45 (with its vlnggen script), OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, g++, Magic, Netgen, KLayout with its Python module, the `signoff` command, python3 with pip, and the IHP SG13G2 kit under $PDK_ROOT. Two commands do the whole set-up and run:

```
make loop    # installs the Python packages, compiles the oscillator model, draws and extracts the core, runs the settling run at typical and draws doc/plots/lock_typical.png
make test    # installs the Python packages, compiles the oscillator model and the logic for d_cosim, runs the tests
```

`make gds` draws the core, `make pex` extracts it, and `make klvs` runs the kit's KLayout LVS on it and checks the varactors' rfmode. `make vco`, `make pump`, `make model`, `make cycles`, `make logic`, `make drift` and `make reset` run the other benches at typical, `make model` also draws the cold start at typical (doc/plots/start_typical.png), `make core` runs the drawn core's own sign-off, and `make signoff` runs both sign-offs. A hand run of a bench outside signoff (`python3 benches/vco.py`) simulates the schematic core, or the extracted one with SARFWD_EXTRACTED=1. The benches that run the model build the compiled oscillator and the logic's library themselves when a fresh clone lacks them. The tests lint the logic with `verilator --lint-only -Wall`, read and synthesise it with Yosys's read_slang, and run a short functional test of it in Icarus. `make crossings` runs the model, pump and vco benches at the crossings of the specification's ranges (outside CI) and writes doc/crossings.md. CI (.ci/run) installs what it uses, runs `make test`, builds the GDS and the extracted netlist, runs `make klvs`, then runs `signoff run` on signoff/vco_core.toml and on signoff/sarfwd.toml, prints their CPU minutes, and fails on SIGNOFF FAIL or ERROR from either.

## Design notes

- The varactors are sg13_lv_nmos devices drawn with the kit's rfnmos cell and simulated with its card (rfmode=1). The kit's accumulation varactor is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide NMOS serves, in inversion mode. Their gates are AC-coupled from the tank through cap_cmim and biased through rppd at 0.65, 0.85 and 1.10 V (taps 13, 17 and 22 of the bias string), so that the top slice's oxide stays within 1.32 V with vtune at the pump's limits (doc/notes/vco-gate-stress-rails.md, doc/notes/vco-kvco-flatness.md). signoff's LVS cannot tell the rfnmos cell from a plain one, so `make klvs` runs the kit's KLayout LVS on the core in CI and checks that the varactors, and only they, come out at rfmode=1 (doc/notes/core-varactor-card.md).
- The pump steers its current with switches held in saturation. Their gates swing between the rails and biased levels (vglp and vghn), so the source nodes stay still while out and dummy move, and dummy has 2 pF. The pump delivers 0.87 to 1.02 of its DC current per unit of phase error from 25 to 200 ps at every corner, against 0.67 to 0.99 before, short of the 0.95 to 1.05 aimed for after six recorded attempts (doc/notes/pump-delivered-charge.md).
- The model takes its pump gain from the delivered charge, not the DC current, and the loop was re-centred on it through R1 (7.48 kΩ) with Icp kept at 410 µA untrimmed, because more current would take the PMOS source's headroom at the slow corner (doc/notes/model-loop-gain.md, doc/notes/loop-recentring.md). The pump's reference forces VDD/2 across an rppd resistor of the same type as R1, so Icp·R1 moves only with VDD. The oscillator tail has a reference of its own, a diode's Vgs across rppd, which moves less over corners than VDD/R and keeps the tank amplitude and Kvco closer together (doc/notes/vco-kvco-corners.md).
- The tank's route to the output buffer and the first divider is loaded with 12 fF a side of estimated TopMetal2 (spice/tank_route.spice, doc/notes/core-tank-route.md) until those blocks are drawn.
- The bank fit gives bit 4 a weight of its own beyond the quadratic in the code, from codes 0, 8, 16, 24 and 31 and the lock code, because with the rfnmos varactors and the scaled bank the carry from 15 to 16 missed the quadratic by up to 3.3 MHz.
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
| model/ | the model alone: the Verilog-A oscillator, the behavioural blocks, the loop decks, the d_cosim wrapper of the logic (ctrl_cosim.v) and the sampled loop loop.py |
| benches/ | every bench and every fit that runs transistors (vco, core, pump, model, loop, cycles, logic, drift, reset, the fits, the cold start, the divider chain), the measurement modules, the crossings runner, plot scripts and hand-run checks |
| tables/ | gm/ID and delay tables with their generator |
| signoff/ | sarfwd.toml and vco_core.toml, the locked limits and the pending list |
| tests/ | pytest for the measurement code, the model and the logic, cases/ (with the logic's Icarus test), and the planted faults in faults/ |
| doc/ | datasheet, design_review.rst, crossings.md, notes/ on design failures, plots/ |
