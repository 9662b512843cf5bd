# Filter pole after the hold switch and the gate holds

## What was seen

With the hold switch four times as wide (doc/notes/sh-switch-pulse.md) and the gate buses held still (doc/notes/vco-gate-bias-settling.md), the model bench met every bandwidth and phase margin row at the three corners and the four temperature ends, but the least phase margin at slow fell to 50.34° (model bench at each point, design of commit 1f2c8f9, R1 8.86 kOhm, C2 1.5 pF, `signoff sim signoff/sarfwd.toml model --corner C [--at temp=T] --out /work/runs/m1/POINT`, extracted core, schematic blocks).

| Point | bw_mhz | pm_deg, least |
|---|---|---|
| typical | 3.64 to 4.91 | 52.23 |
| slow (ss, 1.14 V, 125 °C, wcs) | 4.00 to 4.77 | 50.34 |
| fast (ff, 1.26 V, -40 °C, bcs) | 3.45 to 5.00 | 53.35 |
| typical, -40 °C | 3.41 to 4.84 | 52.63 |
| typical, 125 °C | 3.65 to 4.91 | 51.85 |
| slow, -40 °C | 3.45 to 4.60 | 50.95 |
| fast, 125 °C | 3.46 to 4.61 | 53.72 |

## Cause

- The switch's dummies sit on the filter node, so the node carries 0.52 to 0.57 pF of the pump's and the hold's load beside C2, against about 0.27 pF before. The filter's pole at 1/(R1 C2) came down towards the crossover by about a fifth.
- Kvco now reads its settled value (about 6% more at typical), which moved the crossover up into the same pole.

## Fix

C2 is drawn at 1.1 pF in place of 1.5 pF, so C2 and the load on the node come back to about the old total. The bandwidth hardly moves, so R1 and Icp stay where they were. With the cases of the runs above taken through model/loop.py with C2 0.25 and 0.40 pF smaller, the least margin rose to 51.6° and 52.5° at slow, and every bandwidth stayed within 3.37 to 5.04 MHz (a hand calculation on the printed cases, before any bench was rerun). The pump's ripple on the filter node rises with the smaller C2, but the hold opens only after the pump is off, and the reference spur and static error are printed by the pump bench below.
