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

## Crossings and R1

`make crossings` on the design with C2 at 1.1 pF (commit ca5a528, extracted core) ran every crossing to its end, and the ff, 1.14 V, 125 °C crossing's bank fit now holds (0.72 MHz of worst miss against 3 MHz). The model bench's bandwidth spanned 3.147 MHz (ss with bcs passives) to 5.613 MHz (ff with wcs passives), a ratio of 1.78 against the limits' 1.83, so one loop gain could still place every crossing inside. Taking each crossing's and each corner's cases through model/loop.py with R1 scaled by 0.96 gave 3.021 to 5.469 MHz over the crossings and 3.235 to 4.860 MHz over the corners and temperature ends, with the least phase margin rising from 50.8° to 52.0° at ff with wcs passives, because the crossover moves away from the hold's and the filter's poles. R1 is drawn at 8.53 kOhm (0.963 of 8.86 kOhm). The room at the crossings is about 1% at each end, so the crossings still bound the loop gain from both sides.

`make crossings` on the design with R1 at 8.53 kOhm (commit 98661aa, extracted core, doc/crossings.md) gave these model bench figures, every crossing run to its end:

| Crossing | bw_mhz | pm_deg, least |
|---|---|---|
| ss, 1.14 V, -40 °C, wcs | 3.25 to 4.53 | 54.2 |
| ff, 1.14 V, 125 °C, bcs | 3.04 to 4.53 | 55.4 |
| ss, 1.14 V, 125 °C, bcs | 3.03 to 4.13 | 55.6 |
| ff, 1.26 V, -40 °C, wcs | 3.57 to 5.48 | 51.9 |
| typical, rppd low, rhigh high | 3.30 to 4.77 | 55.7 |
| typical, rppd high, rhigh low | 3.53 to 4.84 | 54.2 |

The figures at the corners and temperature ends are those of the clean-clone sign-off run named in the README.

## Kvco against rppd

The two rppd crossings (lock code 13 at both) give d ln Kvco / d ln R_rppd of -0.10 at VL, +0.44 at vmid and +0.77 at VH from the pump bench's seven-point Kvco, now read with the gate buses settled, against -0.02, +0.36 and +0.78 on the design of 7512e5d. The hold and the gate holds did not change the tail's reference, so the dependence is about what it was. Neither rppd crossing needs the design review's aim of 0.15 for its bandwidth, because the pump's current follows the same reference: 3.30 to 4.77 MHz and 3.53 to 4.84 MHz, with at least 54.2° of phase margin. The aim stays in signoff/pending as kvco_rppd.
