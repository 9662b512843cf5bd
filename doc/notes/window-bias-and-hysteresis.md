# Window comparators, bias current and hysteresis

## Bias current

The first beta multiplier had 10 kOhm of rppd and ran at 9 uA per branch, and the two comparator tails copied it at twice that. The block drew 67 uA, or 81 uW against a budget of 50 uW. With 52 kOhm (204 squares) the reference runs at 1.3 uA in weak inversion, and the block draws 13 uW with both outputs low and 16 uW with one output high.

## Hysteresis of the low comparator

The low comparator has a PMOS input pair with NMOS diode and cross-coupled loads. With 2 um by 1 um loads it gave 11 mV of hysteresis at typical but only 3.6 mV at the fast corner at 125 °C and 1.14 V, while the high comparator held 10 mV there.

Those loads sat at a Vgs of 0.15 V at that corner, deep in weak inversion, and the cross-coupled pair's positive feedback was weak at so little drain voltage. We made the loads 1 um by 2 um, which puts them at 0.29 V at typical and 0.22 V at the fast hot corner, and raised the cross-coupled ratio to 1.24. The low comparator now has 13 mV of hysteresis at typical and 7 mV at the fast hot corner. The high comparator has 10 mV at both.
