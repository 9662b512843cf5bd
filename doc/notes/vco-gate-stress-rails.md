# Varactor gate stress at the pump's limits

The varactor slices are biased at taps 13, 17 and 22 of the bias string (0.65, 0.85 and 1.10 V at 1.2 V), with W 3.0, 3.3 and 5.8 um and coupling capacitors of 37, 42 and 54 fF. The top slice has the least coupling per um (9.3 fF against about 12), so its gate swings less than the others. With vtune at 0.05 V its gate oxide now sees at most 1.302 V at the fast corner.

## What failed

The vco bench runs vtune at 0.05 V and VDD - 0.05 V, the reach of the pump's output, on codes 0, 16 and 31. With the slices at taps 14, 19 and 24, the top slice's gate sat at vg2 (VDD) plus its share of the tank's swing, against a channel at vtune near 0 V.

| Corner | Window (V) | Rails (V) | Worst code |
|---|---|---|---|
| Typical | 1.356 | 1.364 | 0 |
| Slow | 1.201 | 1.293 | 0 |
| Fast | 1.314 | 1.431 | 0 |

The typical window figure came from code 0 at VL, right after the 0.05 V point. At the rails the figure exceeded the 1.32 V of device_stress at typical and fast.

## Cause and choice

The stress at the lower rail is vg2 - 0.05 V plus the top gate's swing, about 0.22 V at fast. It falls volt for volt with vg2, so vg2 must sit about 0.11 V below VDD at fast, which is tap 22 or lower. We did not clamp vtune, because a clamp would leak into the hold capacitor at VL at the slow corner.

Run alone at code 14 with vtune swept from 0.05 to 1.15 V, the top slice's C-V step lies about 0.32 V below its gate bias at typical, so a lower vg2 moves that step from beyond VH to about VH. Moving all three taps down with the old weights left Kvco falling towards VH and high near VL, and tap 21 for vg2 lost too much at VH. Tap 22 with more width on the top slice and less on the bottom one restored the balance, and a smaller coupling capacitor on the top slice brought the fast figure under 1.32 V with some margin. Taps 8, 12 and 16 are vl, vmid and vh, so arrangements that need them (12, 17, 22 or 11, 16, 21) were left out.

## Attempts

The quick runs used the bench's own decks at codes 9 and 20 (typical) and 14 and 26 (fast), the ends of the covering bands, with the seven fit points, and code 0 at the two rails. Kvco is scaled by VDD/1.2 and taken from the cubic's derivative between VL and VH. The shift is that of code 9 at VL at typical, against 6.1364 GHz before. A range shift moves both range margins by about the same share.

| Attempt | Taps | W (um) | Coupling (fF) | Rails, typical / fast (V) | Kvco, scaled (MHz/V) | Max / min | Shift (MHz) |
|---|---|---|---|---|---|---|---|
| Before | 14, 19, 24 | 3.6, 3.3, 4.6 | 44, 42, 58 | 1.364 / 1.431 | 143 to 199 (all bands) | 1.39 | 0 |
| A | 14, 18, 22 | 3.6, 3.3, 4.6 | 44, 42, 58 | 1.264 / 1.326 | 152 to 233 | 1.53 | +5 |
| B | 13, 17, 21 | 3.6, 3.3, 4.6 | 44, 42, 58 | 1.214 / 1.274 | 128 to 231 | 1.81 | +15 |
| C | 13, 17, 22 | 3.6, 3.3, 4.6 | 44, 42, 58 | 1.263 / 1.326 | 141 to 212 | 1.50 | +13 |
| D | 11, 15, 21 | 3.6, 3.3, 4.6 | 44, 42, 58 | 1.211 / 1.271 | 126 to 197 | 1.56 | +31 |
| E | 13, 17, 22 | 3.0, 3.3, 5.2 | 37, 42, 58 | 1.257 / 1.318 | 153 to 205 | 1.34 | +12 |
| F | 13, 17, 22 | 3.0, 3.3, 5.8 | 37, 42, 62 | 1.254 / 1.315 | 157 to 210 | 1.34 | +5 |
| G | 13, 17, 22 | 3.0, 3.3, 5.8 | 37, 42, 54 | 1.242 / 1.302 | 157 to 201 | 1.28 | +10 |

F also ran at slow (codes 5 and 14): 1.190 V at the rails, 159 to 207 MHz/V, and a start-up gain of 3.05 at code 31, as before.

G ran as the whole bench at typical and fast. It gave 1.243 and 1.302 V at the rails and 159 to 201 and 156 to 197 MHz/V, but the range had moved up by about 0.14%, which left 2.93% below 5.85 GHz at fast. Xfixed grew from 10.55 to 10.58 um (about 1 fF more across the tank), which put the range back where it was.

## Result

Whole vco bench, hand runs at each corner, with the taps at 13, 17 and 22 and Xfixed at 10.58 um.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Stress at the rails (V) | 1.242 | 1.193 | 1.302 |
| Stress in the window (V) | 1.259 | 1.201 | 1.314 |
| Kvco, VL..VH over the covering bands (MHz/V) | 159.0 to 200.0 | 160.2 to 208.6 | 148.5 to 187.1 |
| Scaled by VDD/1.2 (MHz/V) | 159.0 to 200.0 | 152.2 to 198.1 | 155.9 to 196.4 |
| range_low (GHz), margin | 5.4948, 6.07% | 5.3208, 9.05% | 5.6728, 3.03% |
| range_high (GHz), margin | 6.5439, 6.41% | 6.4063, 4.17% | 6.6578, 8.26% |
| band_overlap (%) | 120.6 | 92.1 | 151.9 |
| output_swing (mV) | 527.7 | 404.2 | 634.9 |
| Start-up gain gm Rp, least | 3.80 | 3.06 | 4.52 |
| Covering codes, lock code | 9 to 20, 14 | 5 to 14, 10 | 14 to 26, 20 |

Over the three corners the scaled Kvco spans 152 to 200 MHz/V, a ratio of 1.31 (1.39 before), centred at 174 MHz/V on a log scale. The largest figure lies near vmid of code 9 at typical, the least at VH of code 14 at slow. 5.85 and 6.15 GHz lie inside a covering band's window at every corner.

The worst figure inside the window, 1.314 V at fast, is a bank switch's gate against its switch node (b2 and b4 in the quick runs), not a varactor. The varactors now stay below it at both rails.
