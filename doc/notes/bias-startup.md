# Bias start-up overshoot

The first start-up device (sg13_lv_nmos W 0.3 µm, L 0.5 µm) pulled vbp down at about 30 mV/ns. The sense copy only releases kick once it outruns its pull-down, and by then vbp was well below its operating point. At -40 °C and 1.14 V, ib_tail peaked at 158 µA against 95.8 µA settled, for about 30 ns.

We weakened the start device to W 0.15 µm, L 1 µm and doubled the sense copy to half a reference unit, so that it releases kick at a smaller fraction of the final current. The peak is now 0.6% above the settled value at -40 °C and 1.14 V, and there is none at typical or at 125 °C and 1.26 V.

The slower start then took about 150 ns at 125 °C, which is longer than the 32 reference cycles (128 ns) of the Bias step. Most of that time was the amplifier slewing vbp with a 3.1 µA tail into about 2 pF. We doubled the tail to 6.25 µA. The current is now within 1% about 76 ns after en rises at typical, 60 ns at -40 °C and 1.14 V, and 98 ns at 125 °C and 1.26 V.
