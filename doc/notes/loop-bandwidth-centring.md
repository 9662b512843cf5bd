# Loop bandwidth centring

## What failed

The first model bench runs judged every covering band at its lowest and highest Kvco between VL and VH, at 40, 50 and 60% reference duty, with the pump untrimmed at 300 uA. They were hand runs of benches/model.py at the three corners (build/lead/CORNER/model), with the new tail reference but the varactor taps still at 14, 19 and 24.

| Corner | Kvco over the covering bands (MHz/V) | Untrimmed Icp at vmid (uA) | Bandwidth (MHz) | Least phase margin (deg) |
|---|---|---|---|---|
| Typical | 150 to 198 | 302 | 2.77 to 3.90 | 58.2 |
| Slow | 161 to 208 | 287 | 2.73 to 3.78 | 59.7 |
| Fast | 137 to 189 | 367 | 3.00 to 4.04 | 56.2 |

The spread of 2.73 to 4.04 MHz (1.48) fits inside 3.0 to 5.5 MHz (1.83), but sits low in it. The plan's 4.1 MHz at 300 uA and 190 MHz/V came from an estimate. The sampled model of model/loop.py gives 3.63 MHz there, because the hold and the charge sharing with C_hold cost some gain near the crossover.

## Fix

The pump's base array went from 48 to 62 fingers on each side, so the untrimmed setting (trim1 alone) gives 370 uA, and the trim steps are 310, 340, 370 and 400 uA. Bandwidth scales almost exactly with Icp in the sampled model (1.25 times the current gave 1.253 times the bandwidth on the slow runs), so 1.23 times puts the geometric centre of the spread near 4.06 MHz, the centre of the limits on a log scale. The switches keep their size, because at 15 uA/um they still drop little of the headroom at VL and VH.

After the change the sign-off run's model bench gives 3.60 to 4.84 MHz at typical, 3.38 to 4.64 at slow and 3.66 to 4.94 at fast, with at least 57.6 degrees of margin. These runs also carry the later varactor taps (13, 17 and 22), which narrowed the Kvco spread to 150 to 207 MHz/V over the corners.
