# What extraction moved in the oscillator core

## What was seen

The first extraction of the drawn core (the fixed capacitor still at 170 fF) ran 2.7% low at the bottom of the range and 5.3% low at the top. The core bench at typical gave code 31 at VL at 5.349 GHz and code 0 at VH at 6.196 GHz, against 5.499 and 6.544 GHz on the schematic with its estimated wire loads, so the range missed 6.15 GHz. Later, with the bank redrawn and the fixed capacitor at 146 fF, a sign-off run outside CI (stopped before its end) gave from the vco bench Kvco of 140 to 185 MHz/V over the covering bands at typical, against 160 to 199 MHz/V on the schematic, and a step of 55 MHz at the carry from code 15 to 16, against 29 to 33 MHz for the other codes, which left a band overlap of 16%.

## Cause

- Each tank node carries about 50 fF of wiring in the extraction, against the 15 fF that the schematic estimated: about 22 fF from the TopMetal1 and TopMetal2 spines to vss, 9 fF to the pair's common source, 9 fF from the bottom plates of bit 4's units (the MIM's own edge, which moves with the plate) and 4.3 fF between tp and tn.
- The bit nodes carried 4.5 to 27 fF each to vss, to their gate lines and across their switches. With a bit off this sits in series with the bit capacitor and adds to the bank's off capacitance, so code 0 moved further than code 31 and the range shrank.
- The extracted MOS devices carry pre_layout=0, which takes the model's estimate of the layout's gate fringe and overlap back out. A varactor slice of 3 um showed 4.6 fF at vmid against 5.8 fF in the schematic, about a fifth less, so Kvco fell by about a tenth.
- The extraction adds an edge capacitance between each MIM's plates in proportion to its perimeter. Bit 4 is sixteen units of 2.53 um and has five times the perimeter of bit 3, so it grew about 5% against about 2% for the other bits, and its step at the carry grew by 0.8 LSB.

## Fix

- The layout's bank was redrawn to lower the off-state parasitics (doc/notes/core-bank-parasitics.md).
- Bit 4's units went from 2.53 to 2.48 um, which took the carry from 15 to 16 to 30.0 MHz at typical, against 28.6 and 28.8 MHz for its neighbours (2.46 um gave 21.6 MHz).
- The fixed capacitor was re-centred for equal margins at the slow top and the fast bottom: 170, 136, 143, 142 fF on the first layout (least margin 2.74%), then 142, 146 and 148 fF after the bank changes. At 148 fF the core bench gives range_margin_pct of 5.12 at typical, 3.03 at slow and 3.02 at fast.
- The pump's untrimmed current went from 370 to 410 uA, because the lower Kvco took the model bench's least bandwidth at slow to 2.96 MHz (doc/notes/loop-bandwidth-extracted.md).

The frequencies above come from `signoff sim signoff/vco_core.toml core` at each corner, and the carry steps from hand runs of the vco bench's transient on the extracted core (SARFWD_EXTRACTED=1), all outside CI.
