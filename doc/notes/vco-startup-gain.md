# Start-up loop gain of the pair

The vco bench prints loop_gain as gm times Rp, where gm is that of one pair device at the balanced operating point (.op) and Rp is the loaded tank's differential parallel resistance. Rp comes from an .ac run at the same point. A 1 A differential current drives tp and tn, the real part of the admittance is read where the impedance's phase crosses zero, and gm/2 is added back to remove the pair's own negative conductance. The pair's output conductance, the varactor and bank losses and the divider and buffer inputs all stay in Rp.

Note that the oscillation threshold is gm Rp / 2 = 1, so a loop_gain of 3 is a margin of 1.5 over the threshold.

| run | code | gm (mS) | Rp (Ohm) | loop_gain |
|---|---|---|---|---|
| typical, all codes | 14 | 9.76 | 435 | 4.25 |
| typical, all codes | 31 | 9.76 | 386 | 3.77 |
| slow (ss, 1.14 V, 125 C) | 12 | 7.70 | 427 | 3.29 |
| slow (ss, 1.14 V, 125 C) | 31 | 7.70 | 364 | 2.80 |

## What falls short

At the slow corner the codes that cover 5.85 to 6.15 GHz keep a loop_gain above 3, but code 31 (5.33 to 5.38 GHz) drops to 2.8, because Rp of the coil falls with the square of frequency. The tail also drops to about 1.45 mA there, since ib_tail follows VDD over an rppd resistor.

A margin of 3 over the threshold itself (gm Rp / 2 = 3) would need gm/ID near 20 at 0.9 mA, which means weak inversion and about 0.3 pF more of pair capacitance than the tank can carry. We kept the 60 um pair at gm/ID 11.

The figures above come from the schematic, with the bias block's varactor taps moved to 14, 19 and 24 in a local copy. The typical rows are from the whole bench, the slow rows from three codes run alone.
