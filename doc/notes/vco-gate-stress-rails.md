# Varactor gate stress at the pump's limits

The vco bench now also runs vtune at 0.05 V and VDD - 0.05 V, the reach of the pump's output, on codes 0, 16 and 31. With vtune near 0 V the top slice's gate sits at vg2 (VDD) plus about 0.75 of the tank's single-ended swing, against a channel at vtune.

| Corner | Window (V) | Rails (V) | Worst code |
|---|---|---|---|
| Typical | 1.36 (old window timing) | 1.364 | 0 |
| Slow | 1.201 | 1.293 | 0 |
| Fast | 1.314 | 1.431 | 0 |

The figure exceeds 1.32 V at typical and fast. Lowering vg2 below VDD moves the top slice's step down into the window and undoes the flatness above, and a clamp on vtune would leak into the hold capacitor at VL at the slow corner. Neither is done yet. The device_stress row is a stretch row and now includes these two points.
