# Slow tail on tuning steps through the bias string

## What failed

With the real bias block in place of ideal gate bias sources, the local Kvco at code 16 changed from 173, 183 and 170 MHz/V (VL, vmid, VH) to 163, 193 and 173 MHz/V, with nothing changed in the core.

## Cause

A vtune step moves both gates of a slice together through the varactor's capacitance, and that charge returns to the gate bias through the 15 kOhm gate resistors and the tap of the bias string. The taps have about 15 kOhm of source resistance of their own, so the gates relaxed with about 3 ns rather than 1 ns. Five nanoseconds after a 0.125 V step the gates still lagged by about 5 mV, which the bench read as a change of slope.

The loop sees the same tail as a slow part of Kvco, so this is a property of the core and not only of the bench.

## Fix

A 0.49 pF cap_cmim holds each of vg0, vg1 and vg2 inside the core. With the real bias the slopes at code 16 now agree within 1.6 MHz/V between 5 ns and 12 ns of settling after each step, and the bench keeps 5 ns.
