# Drift model: the pump's gain over temperature

## What the model left out

The drift bench ramps the fitted model from 125 to -40 °C in 200 µs. Its oscillator followed temperature through tcf1, tcf2, tck1 and tck2, fitted from oscillator transients at -40, 27 and 125 °C, but its pump kept the delivered charge gain of the 27 °C fit for the whole ramp. The pump's current is set by the pump reference in the bias block, and rhigh's temperature coefficient moves it by about a quarter over the ramp, so the ramp left out that swing of the loop gain.

## Fix

- cp_lean, the pump of the logic runs, has a temp port and two terms on its gain, icp (1 + tci1 x + tci2 x²), with x the oscillator's temp input, (T - 27 °C) / 100 °C in volts. Both terms default to zero, and the loop bench's cp_behav is unchanged.
- The drift bench runs the gain runs of the model's pump fit again at -40 and 125 °C, with a .temp line after the corner header: VL, vmid and VH, offsets of ±50 ps, ±200 ps and ±1 ns at a 20 ps step, and the varactor load of the 27 °C .ac run. It reads the up and down gains at the lock vtune as the model's fit does.
- tci1 and tci2 are fitted by least squares to the ratios of both sides against the model's own gains at 27 °C, so the mismatch term keeps its 27 °C value. The worst miss of either side is printed as fit_pump_residual_pct.
- The factor is written as 1 + x (tci1 + tci2 x). In a deck of the pump alone the expanded form made the load time about a fifth longer, this form about a tenth.

With both terms at zero the logic runs give the same data as before. The logic bench's reset-and-start and override runs with the nominal typical model, run by hand, and the ramp deck of the run below with the terms taken out, run by hand in ngspice, each wrote a data file byte for byte equal to the one from the pump without a temp port. The term still costs time, because ngspice evaluates it at every iteration whatever its value. In runs side by side on a loaded machine the override run took 15.9 CPU s against 14.8 s (mean of eight pairs), and the ramp with the terms at zero 292 s against 244 s (one pair). The model, logic and drift benches pay this on every logic run.

## Run

The figures come from `signoff sim signoff/sarfwd.toml drift --corner typical -j 1 --out /work/runs/drift_typ`, with the oscillator and pump runs on the schematic at typical and the ramp on the model fitted from them.

| Figure | Value |
|---|---|
| fit_tci1, fit_tci2 | 0.14628, -0.019596 |
| Mean of the up and down gains at -40, 27 and 125 °C (µA) | 306.77, 343.36, 386.03 |
| fit_pump_residual_pct | 1.26 |
| fit_tcf1, fit_tcf2, fit_tck1, fit_tck2 | -0.0025531, -0.0011507, -0.036522, -0.007205 |
| start_code, start_vtune_v | 12, 0.5102 |
| lock_us at 125 °C | 0.832 |
| slips, searches, lock_drops | 0, 0, 0 |
| band_steps | 1 |
| vtune_end_v | 0.5336 |
| cpu_minutes | 9.6 |

The pump's gain at 125 °C is 26% above that at -40 °C. The residual comes from the two sides moving apart. At the lock vtune (0.577 V) the down gain lies 6.3% below the up gain at -40 °C, 3.9% at 27 °C and 1.6% at 125 °C, which the single mismatch term does not follow. The six gain runs cost 1.4 CPU minutes.

The ramp hardly moves with the fix. With the terms taken out of the same ramp deck (by hand in ngspice, model at typical) the bank steps from 12 to 13 at 47.5 °C, as it does with them, and the largest phase error after the ramp starts is 310 ps without the terms and 301 ps with them, against the 0.6 ns window.
