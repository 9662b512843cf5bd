# vg2's generator at low supply

vg2 is vmid plus the Vgs of a long NMOS diode near its zero-temperature-coefficient current. An amplifier holds the diode's source (vg2_foot) at vmid through a PMOS source from VDD, and the diode's drain is vg2_set, which reaches vg2 through 1.7 kOhm. At 1.14 V the PMOS source keeps only the supply less vmid and the diode's Vgs, so it runs in triode there.

## What failed

With the source at four reference units (m=4), it kept 26 to 53 mV at ss and 1.14 V. To carry the diode's 25 uA in triode at that drop its gate had to go down to 0.30 V (bcs, -40 C), where the amplifier's NMOS input pair, whose tail sits at 0.14 V, leaves saturation. The loop then left the diode's source 12.8 mV below vmid at -40 C and 19.3 mV at 125 C (bcs), and vg2 followed VDD at about 0.8 V/V at ss against 0.68 at typical.

## Fix

The source is now sixteen units (m=16), and the amplifier's two loads are scaled with it, so that the output still rests at the source's gate voltage when the source is saturated. In triode the wider device carries its current with its gate near 0.54 V, and the input pair keeps its gain. An NMOS follower was not an option, because vg2 sits within 40 mV of VDD at 1.14 V and the follower's gate would have to be above the supply. A lower target at low supply would lower Kvco's flatness at ss and -40 C, where the bandwidth has about 1% of room.

Operating points of the bias block alone (hand runs of an .op deck with the block's real loads, /work/runs/l4/base and /work/runs/l4/w4):

| Point | Loop error m=4 (mV) | Loop error m=16 (mV) | Headroom m=4 (mV) | Headroom m=16 (mV) | vg2 m=4 (V) | vg2 m=16 (V) |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C, bcs | -12.82 | -5.05 | 26.2 | 17.5 | 1.1138 | 1.1225 |
| ss, 1.14 V, -40 C, wcs | -6.31 | -2.09 | 36.8 | 32.0 | 1.1032 | 1.1080 |
| ss, 1.14 V, 125 C, wcs | -8.31 | -2.89 | 53.3 | 47.1 | 1.0867 | 1.0929 |
| ss, 1.14 V, 125 C, bcs | -19.27 | -7.55 | 37.4 | 24.0 | 1.1026 | 1.1160 |
| tt, 1.2 V, 27 C | -2.66 | -0.92 | 87.9 | 86.0 | 1.1121 | 1.1140 |
| ff, 1.26 V, -40 C, bcs | -1.24 | -0.62 | 134.8 | 134.1 | 1.1252 | 1.1259 |
| ff, 1.14 V, 125 C, bcs | -3.51 | -1.26 | 98.1 | 95.5 | 1.0419 | 1.0445 |
| ss, 1.26 V, -40 C, bcs | -4.12 | -1.26 | 59.0 | 55.8 | 1.2010 | 1.2042 |
| ss, 1.26 V, 125 C, bcs | -8.72 | -2.79 | 61.1 | 54.4 | 1.1989 | 1.2056 |

The headroom falls, because the diode's source now sits at vmid, but the error is within 8 mV everywhere. Twice that width (m=32) gave -3.26 and -5.16 mV at the two bcs points at 1.14 V, so we kept m=16. vg2 rises by 4 to 13 mV at ss and 1.14 V, by 2 mV at typical and by 7 mV at ss and 1.26 V, where the top slice's oxide is the limit (doc/notes/vco-gate-stress-high-supply.md).

From a 0 V supply with en rising at 1 us, vg2 settles within 5 mV 194 ns after en at ss, 1.14 V, 125 C with wcs (218 ns with m=4), 170 ns with bcs and 136 ns at typical, inside the Bias step's 256 ns, with at most 3.4 mV of overshoot.

benches/bias_check.py now prints vg2_loop_error_mv and vg2_headroom_mv at 1.14, 1.2 and 1.26 V and at the corner's supply at -40 and 125 C.
