# Phase window threshold over the corners

## What failed

The first phase window delayed each clock by two sg13g2_dlygate4sd3_1 cells. At typical the flag set beyond ±0.63 ns, as intended, but the threshold followed gate delay to about 0.45 ns at the fast corner and 0.88 ns at the slow corner (hand bisection on an early testbench with lighter loads). A bank step in lock peaks near 0.3 ns of phase error and the static error can add 0.15 ns, so at the fast corner the flag could fire during a normal band step and drop lock.

## Cause

The threshold is the delay of the two stages less the flop's setup time, and all of that is gate delay.

## Fix

Each delay stage is now an inv_1 driving an rppd of 11 kOhm into 19 fF of cap_cmim, squared up by a second inv_1 (0.33 ns a stage at typical). The RC part follows the resistor and capacitor corners rather than the transistors. benches/blocks_check.py gives these thresholds:

| Corner | fb late | fb early |
|---|---|---|
| typical | 0.61 ns | 0.62 ns |
| slow (ss, 1.14 V, 125 °C) | 0.78 ns | 0.79 ns |
| fast (ff, 1.26 V, -40 °C) | 0.47 ns | 0.48 ns |

## Open point

The change mostly helped the slow side. At the fast corner the threshold is still only about 20 ps above the 0.45 ns worst case of a band step. A longer rppd (24 um) moves the fast threshold to 0.52 ns, but then the typical threshold is 0.66 ns. We kept the typical threshold at the planned ±0.6 ns, so the fast corner case should be checked in the model's drift run if that corner is ever added.
