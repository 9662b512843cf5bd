# div2 loses lock fast and hot at low supply

## What failed

With 1.2 kOhm loads and a tail device under each latch, the divider chain ran at typical, slow, fast and slow-cold. At the fast-hot crossing (ff, 1.14 V, 125 °C) with a 6.8 GHz input, the second div2 held lock for about 11 ns and then fell into its own oscillation near 2.2 GHz, so fb came out at the wrong rate.

## Cause

The latch is a three-high stack of load, latch pair and clock pair above the tail. The clock common mode came from a resistor divider at 0.71 VDD, so it did not follow the threshold. At the balanced operating point the tail had 0.08 to 0.16 V across it over the corners and the clock pair about 0.15 V. Fast and hot, the low threshold lifts the tail node and the clock pair is left with almost no drain voltage, so the second stage's delay crept up until the master missed a phase.

## Fix

- We removed the tail. The clock pairs' sources go to vss, and their gates are biased through the 10 kOhm resistors from the ib diode, which is now a 4 um device at L 0.13 so that it matches the clock devices. The common mode of the clock then follows the threshold at every corner.
- The latch current is a mirror of ib at rest (x2 per clock device) and rises with the clock swing. It measures 1.0 to 1.6 mA per div2 over the corners, and 1.3 mA at typical.
- On the three-stage test chain, the new cell divides 4.5 to 7.6 GHz at typical, slow, slow-cold, fast and fast-hot, with at least 0.27 V differential at the first stage's output.
