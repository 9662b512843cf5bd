# Kvco over the corners and the tail reference

## What failed

The tail was a mirror of the bias block's reference, which forces vmid across rppd, so it followed VDD/R. It ran at 1.45 mA slow and 2.27 mA fast, and the tank amplitude with it (0.49 V and 0.75 V at the least). A larger swing on the varactor gates smears each slice's C-V step, so Kvco at fast fell to 132 MHz/V near VL while slow reached 229 MHz/V (local slopes). Scaled by VDD/1.2, as Icp R1 scales, the spread over the corners and covering bands was about 139 to 218 MHz/V (1.57), against the 1.83 that the loop's bandwidth limits allow for everything together.

## Cause and choice

We ran codes 10 (slow) and 19 (fast) with the tail forced at 1.45 and 1.8 mA. At an equal tail the fast tank still swings about 15% more, and its Kvco curve tilts upward across the window (VL low, VH high), because the slices' steps sit higher in the window there. More tail lowers Kvco at the window edges at both corners. The scaled spread over the two codes was 1.43 with the old tails and about 1.30 with both tails near 1.8 mA.

The tail now has its own reference loop in the bias block. It forces the Vgs of a long NMOS diode (1 um by 2 um, fed with one Iref unit) across a second rppd resistor. The diode's Vgs rises at slow (ss, 125 C) and falls at fast (ff, -40 C), against the resistor and Iref, so the tail reference moves by -3% slow and +4% fast at its mirror input. The core's own mirror adds the rest. The pump's Iref stays VDD/R on rppd.

rhigh in place of the second rppd evens the corners a little more (its +-25% spread and -2300 ppm/K cancel at the paired corners), but at typical process it moves the tail by about 50% from -40 to 125 C, so it was not taken. A VDD/R tail on rhigh leaves fast where it was (+20% at the mirror input).

The loop starts from the reference amplifier's bias, so it needs no start-up of its own. A 0 V supply ramp with the enable raised at 1 us gave the settled tail at every corner (benches/bias_check.py start deck, settled in 96 to 220 ns). The tail stays on the bias block's enable through vbt's pull-up.

## Figures

Hand runs of benches/vco.py (build/hand/vco/typical, slow and fast), Kvco from the derivative of a cubic fitted from VL - 0.05 V to VH + 0.05 V. The earlier figures are the local slopes of the last sign-off run.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Core supply current (mA), before | 1.8 | 1.45 | 2.27 |
| Core supply current (mA), now | 1.88 | 1.78 | 2.02 |
| Least / largest tank amplitude over the covering bands (V) | 0.61 / 0.71 | 0.57 / 0.66 | 0.67 / 0.75 |
| Kvco, local slopes before (MHz/V) | 164 to 217 | 177 to 229 | 132 to 203 |
| Kvco now, VL..VH over the covering bands (MHz/V) | 150 to 198 | 161 to 208 | 137 to 189 |
| Kvco at VL / vmid / VH, lock code (MHz/V) | 164 / 186 / 178 (14) | 169 / 193 / 178 (10) | 146 / 169 / 177 (20) |
| Scaled by VDD/1.2 (MHz/V) | 150 to 198 | 153 to 198 | 143 to 199 |
| Start-up gain gm Rp, least over codes 0, 8, 16, 24, 31 | 3.77 | 3.05 | 4.48 |

Over all three corners the scaled Kvco spans 143 to 199 MHz/V, a ratio of 1.39 (1.57 before), centred at 169 MHz/V on a log scale. The fast corner still has the lowest figure, at VL of its lowest covering band (code 26), because of the tilt above. The centre lies about 9% below 185 MHz/V. Larger varactor slices would lift it, at the cost of range, and are not done.
