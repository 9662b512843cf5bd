# Hold switch in its real pulse

## What failed

At ss, 1.14 V and -40 °C the hold switch of commit 0f431b2 barely conducted during its own sampling pulse. A 10 mV step between the filter and the hold node lost only 24% in one pulse at vmid and 18% at 0.62 V, against 93% at typical. The model bench did not see it, because it fitted the switch held on with its gates forced to the rails (1622 Ω at vmid). With the resistance that gives the real share, model/loop.py puts the slow-and-cold case printed at 51.8° near 40°, below the 50° of phase_margin_cold.

## Cause

The nand2_2 that made the pulse drove 60 fF of PMOS switch and NMOS dummy gates directly and held sampleb near ground for only about 0.1 ns. The NMOS gate came one inv_8 later. At ss and -40 °C both devices sit near threshold from about 0.5 to 0.65 V, so a gate that is only part of the way to its rail leaves the switch nearly off. The held-on fit missed this, since the drive was not in it. Even fully driven, 1622 Ω with the 0.53 pF of C2 in series with the hold node takes 0.9 ns, longer than the pulse.

## Fix

- Both gates are driven from one pulse through matched paths of equal delay: inv_4 and inv_16 onto the NMOS gate, an always-on pass gate and inv_16 onto the PMOS gate, as in the PFD's output alignment. The nand2_2 now drives only an inv_4.
- The switch is 96 µm NMOS and 192 µm PMOS with half-size dummies, four times the old width, which brings the held-on resistance at ss, 1.14 V and -40 °C to at most 440 Ω from VL to VH.
- The faster drivers open the pulse earlier (0.41 ns against 0.53 ns from the falling edge at slow), and the same delay chain then gives 0.89 ns at slow, which closes 0.30 ns before the next edge at 60% duty.

The model's hold is now fitted in the real pulse. benches/decks/hold_share.sp runs two copies of the pump bench's fixture (bias, reference buffer, PFD held in reset, pump, filter, hold and the varactor load) from one reference. One copy starts C1 and C2 10 mV above the hold node, and the share of the step removed by the first pulse is the difference of the two copies, read once both switch devices are off. The model bench runs it at VL, (VL + vmid)/2, vmid, (vmid + VH)/2 and VH with the core's own varactor load and prints hold_share at each level. model/loop.py turns the share, interpolated at each case's vtune, into the switch resistance for which its own network removes that share in the fitted 50% pulse (loop.switch_for_share). A share above 0.999 is taken at 0.999, because the pedestal moves a little with the level and a fully-on switch can read just over 1.

## Step test

Share of a 10 mV step removed by one pulse (%), with 120 fF of varactor load at 50% duty, hand runs of benches/hold_step.py on the schematic blocks (`SIGNOFF_PROCESS`, `_VDD`, `_TEMP`, `_RES` and `_CAP` set for the point, `--level` for the extra levels). Before is the hold of 0f431b2, in /work/runs/hold_step_before_<point>, and after is this design, in /work/runs/hold_step_after_<point>.

| Point | VL | (VL+vmid)/2 | vmid | (vmid+VH)/2 | VH | 0.62 V | Pulse (ns) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 °C, before | 101 | 102 | 93 | 89 | 96 | 90 | 0.56 |
| tt, 1.2 V, 27 °C, after | 100 | 102 | 101 | 99 | 99 | 101 | 0.62 |
| ss, 1.14 V, -40 °C, wcs, before | 102 | 90 | 24 | 36 | 82 | 18 | 0.66 |
| ss, 1.14 V, -40 °C, wcs, after | 101 | 102 | 84 | 99 | 98 | 96 | 0.75 |
| tt, 1.2 V, -40 °C, before | 101 | 100 | 73 | 71 | 93 | 66 | 0.51 |
| tt, 1.2 V, -40 °C, after | 100 | 102 | 101 | 98 | 98 | 101 | 0.57 |
| tt, 1.2 V, 125 °C, after | 100 | 101 | 101 | 99 | 99 | 100 | 0.69 |
| ss, 1.14 V, 125 °C, wcs, after | 100 | 101 | 101 | 99 | 99 | 100 | 0.89 |
| ff, 1.26 V, -40 °C, bcs, after | 100 | 101 | 101 | 99 | 99 | 101 | 0.45 |
| ff, 1.26 V, 125 °C, bcs, after | 100 | 100 | 100 | 100 | 100 | 100 | 0.56 |

At ss, 1.14 V and -40 °C the least share is at vmid. Extra levels there gave 86% at 0.56 V, 89% at 0.55 V, 86% at 0.585 V and 91% at 0.60 V (/work/runs/hold_step_after_slow_cold_fine). The same runs at 60% duty (/work/runs/hold_step_after_d60_<point>) close the pulse 0.30 ns before the next edge at ss, 1.14 V and 125 °C and 0.44 ns or more at every other point.

## Benches

Pump bench, `signoff sim signoff/sarfwd.toml pump --corner typical,slow --samples 0 -j 2`, extracted core and schematic blocks, before in /work/runs/hold_pump_before (a copy of the tree of 0f431b2) and after in /work/runs/hold_pump_after:

| Figure | Typical before | Typical after | Slow before | Slow after |
|---|---|---|---|---|
| spur_dbc (dBc) | -63.02 | -64.00 | -59.49 | -63.72 |
| phase_error_ps (ps) | 23.95 | 22.33 | 25.18 | 29.17 |
| sample_gap_ns_d40 (ns) | 1.238 | 1.153 | 1.082 | 0.954 |
| sample_end_margin_ns_d60 (ns) | 0.655 | 0.679 | 0.269 | 0.300 |
| sample_width_ns (ns) | 0.560 | 0.619 | 0.792 | 0.888 |

The spur falls although the switch is four times as wide, probably because both phases now switch together, so that the NMOS and PMOS channel charges cancel better. That was not checked on its own.

Model bench, after, extracted core and schematic blocks:

| Run | hold_share, VL to VH | Bandwidth (MHz) | Least phase margin (deg) |
|---|---|---|---|
| `--corner slow --at temp=-40`, /work/runs/hold_model_slow_cold | 1.010, 1.018, 0.841, 0.988, 0.979 | 3.52 to 4.29 | 52.36 |
| `--corner typical`, /work/runs/hold_model_typical | 1.002, 1.017, 1.012, 0.986, 0.984 | 3.66 to 4.57 | 53.25 |
| the same run at typical and -40 °C | 1.004, 1.018, 1.015, 0.983, 0.982 | 3.45 to 4.50 | 53.63 |
| the same run at typical and 125 °C | 1.000, 1.010, 1.006, 0.992, 0.992 | 3.62 to 4.61 | 52.79 |

The larger switch costs phase margin elsewhere. Its dummies are on while the hold is held, so the filter node's load from the pump and the hold rose from 270 to 526 fF at slow and -40 °C and the hold node's capacitance from 0.66 to 0.92 pF. The least margin at typical fell from 56.4° to 53.3°. At slow and -40 °C the bench prints 52.36° against 52.32° before, but the figure before rested on the held-on fit and the figure now on the switch as it conducts in its pulse. The hold_share deck took 26 to 33 CPU seconds of each model bench run.

Loop bench at ss, 1.14 V and -40 °C with the lock at vmid, a hand run on the extracted core (`SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 SIGNOFF_RES=wcs SIGNOFF_CAP=wcs SARFWD_EXTRACTED=1 SARFWD_LOOP_VTUNE=0.57 python3 benches/loop_bench.py`, in /work/runs/hold_loop_slow_cold_vmid). Codes 9 and 10 lock 6.0 GHz there at about 0.50 and 0.75 V, so no band code locks near vmid, and SARFWD_LOOP_VTUNE moves code 9's fitted curve by -10.06 MHz to lock at 0.57 V. The settling run ended at 0.569 V with these figures:

| Figure | Settling run | Model |
|---|---|---|
| Residual / ripple, last 20 cycles (ps) | 8.3 / 1.78 | |
| Agreement, behavioural / sampled (% of the step) | | 5.6 / 4.5 |
| Loop-gain factor of the settling run against the sampled model | 0.932 (1.75% miss) | |
| Bandwidth (MHz) | 3.82 (fitted factor) | 4.07 |
| Overshoot (%), settling to 20 ps (ns) | 22.4, 404 | |

The hold_share deck took 54 CPU seconds of that run. No loop bench was run on the hold of 0f431b2 at this point.

The same hand run on the final design (gate holds of doc/notes/vco-gate-bias-settling.md, C2 1.1 pF and R1 8.53 kOhm of doc/notes/loop-c2-hold-load.md, commit 98661aa, /work/runs/final2_loop_slow_cold_vmid) moved code 9's curve by -11.61 MHz and settled at 0.5695 V with a residual of 7.7 ps and 1.0 ps of ripple, 21.0% overshoot and 404 ns to within 20 ps. The behavioural and sampled models agreed with it within 4.2% and 4.4% of the step, and the settling run's own bandwidth (fitted loop-gain factor) was 3.99 MHz against the sampled model's 4.25 MHz.

Not run: the pump bench at fast, the model bench at fast and at fast and 125 °C, the crossings of `make crossings`, and the cycles, noise and drift benches on this design.
