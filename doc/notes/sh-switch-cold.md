# Hold switch at ss and -40 °C

## What failed

With R1 raised to 8.86 kOhm, the model bench at slow and -40 °C (ss, 1.14 V, wcs passives) gave a least phase margin of 49.94°, one case below the 50° of phase_margin_cold (`signoff sim signoff/sarfwd.toml model --corner slow -j 3 --out /work/runs/r1_model_slow`, extracted core, schematic blocks). Every other point kept 55° or more at the same bandwidths.

## Cause

The model fits the hold switch at VL, vmid and VH. At ss, 1.14 V and -40 °C the transmission gate at vmid (0.57 V) leaves both devices near their threshold, and the fit gave 2951 Ohm there against 608 Ohm at ss and 125 °C and about 350 Ohm at typical. With the 0.62 pF hold capacitor that is 1.8 ns against a 0.71 ns pulse, so each sample moves the hold node only about a third of the way, which adds a discrete-time pole and its phase lag to the loop.

## Fix

The switch and its dummies are twice as wide (24/48 um), and the pulse's inverter is inv_8 for the doubled gate load. The nand2 stays at the kit's largest drive.

| Figure, slow and -40 °C | Before | After |
|---|---|---|
| Hold switch at vmid, fitted (Ohm) | 2951 | 1622 |
| Least phase margin (deg) | 49.94 | 52.32 |
| Bandwidth (MHz) | 3.52 to 4.53 | 3.50 to 4.46 |

Runs /work/runs/r1_model_slow and /work/runs/sh2_model_slowc (`--corner slow --at temp=-40`). The larger switch releases more charge as it opens. The reference spur rises from -66.1 to -59.5 dBc at slow and from -70.5 to -63.0 dBc at typical (`signoff sim signoff/sarfwd.toml pump --corner slow,typical --samples 0 -j 2 --out /work/runs/sh2_pump`, against /work/runs/vgs_pump, which also had R1 at 8.05 kOhm), still 17 dB inside the -42 dBc row. The static error (25.2 and 24.0 ps) does not move.
