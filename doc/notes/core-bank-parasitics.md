# Off-state parasitics of the bank

## What failed

The extracted core covered less range than the schematic, because the layout's capacitance on the bank's bit nodes adds to each bit's off capacitance. With a bit switched off, every capacitance from bitK_p or bitK_n to vss or to the bit's gate line bK, and twice the coupling across the switch from bitK_p to bitK_n, sits in series with the bit capacitor. That raises the tank capacitance at code 0 and so lowers the frequency at the top of the range. The coupling of each bottom plate to tp or tn is the MIM's own edge and does not change with the code.

Summed from the C lines of the extracted netlist, bit 4 carried 8.2 fF across its switch, 6.4 fF to vss and 2.2 fF to b4. About 6.3 fF of the coupling across the switch came from the kit's source and drain Metal1 stripes, which run the full 2 um of every finger 0.35 um apart (about 0.1 fF per um of finger). Most of the rest came from the drain's Metal2 strips and via rows stacked over the fingers. On the bit_p side the substrate tap strip ran 0.5 um from the whole source strap.

## Fix

- The bank switches use a copy of the kit's device in which the sources are contacted on the lower half of each finger only and the drains on the upper half only, so the two sets of Metal1 stripes never face each other. The device, its width, length and finger count, and its diffusion are unchanged, and LVS matches as before.
- The drains are taken out by one via row at 1.3 um up the finger, in place of two rows and a Metal2 strip along every drain finger. The row also sits further from the b line.
- The substrate tap under each bank row stops 1 um short of the switch on both sides. The taps still meet the latch-up distance.
- The units of bit 4 sit at a 4.17 um pitch instead of 4.33 um (TopMetal1 pads 1.65 um apart), which shrinks its Metal5 plate from 16.7 to 16.2 um square.

## Result

The extracted figures after the change (DRC clean, LVS matching), in fF:

| node | bitK_p to bitK_n | bitK_p to vss | bitK_p to bK | sum | sum before |
|---|---|---|---|---|---|
| bit4_p | 1.18 | 5.60 | 1.64 | 8.42 | 16.76 |
| bit3_p | 0.60 | 3.08 | 1.01 | 4.69 | 8.84 |
| bit2_p | 0.31 | 2.42 | 0.72 | 3.45 | 5.57 |
| bit1_p | 0.17 | 1.91 | 0.56 | 2.64 | 3.75 |
| bit0_p | 0.13 | 2.11 | 0.48 | 2.72 | 3.31 |

The bit_n nodes follow, with bit4_n at 17.8 fF in total against 26.2 fF before. The totals of tp and tn went from 50.1 and 50.6 fF to 49.6 and 50.0 fF, and the tp to tn coupling stayed at 4.3 fF. The whole wiring capacitance went from 416.5 to 397.9 fF.

Taking the wiring alone, in series with the bit capacitors, the off capacitance of the five bits together falls from about 49.6 to 26.4 fF a side. The switches' own junction and overlap capacitance comes on top of both figures, so the real step is somewhat smaller. The frequency of code 0 therefore rises, and code 31 is nearly unchanged. In the core bench, f_high at the slow corner rose from 6.318 to 6.391 GHz and f_low at the fast corner from 5.687 to 5.689 GHz. With the fixed capacitor then re-centred (142 to 146 fF), the least range margin went from 2.74% to 3.20% (doc/notes/core-extraction-shift.md).

## Caveat

The uncontacted half of each finger reaches its contacts through the salicided diffusion, about 2.6 squares of 1 um by 0.38 um. If the salicided Activ is close to the 7 ohm per square that the kit's SG13G2 Process Specification gives for salicided n+ GatPoly (section Resistances), this adds about 3.5% to the switch's on-resistance, which scales the switch's share of the tank loss by the same amount. Magic extracts no diffusion resistance, so the extracted netlist does not show it.
