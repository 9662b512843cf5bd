# Loop re-centred on the delivered gain

The loop bandwidth was centred in 3.0 to 5.5 MHz with the pump's DC current (410 µA untrimmed) and the extracted core simulated with rfmode=1 on varactors drawn as plain nmos cells. Three changes moved it: the varactors are now the rfnmos cell with a scaled bank and the tank's route load (doc/notes/core-varactor-card.md), the model takes its pump gain from the delivered charge instead of the DC current (doc/notes/model-loop-gain.md), and the pump's switches moved into saturation (doc/notes/pump-delivered-charge.md).

## Before

Model bench with the present core, pump and model at R1 = 6.80 kΩ (`signoff sim signoff/sarfwd.toml model`, hand runs of commit 2f174a6 with the first saturated pump, extracted core, schematic blocks):

| Corner | bw_mhz | pm_deg, least |
|---|---|---|
| typical | 3.14 to 4.54 | 57.7 |
| slow | 2.88 to 4.22 | 57.5 |
| fast | 3.28 to 4.44 | 56.1 |

Slow missed 3.0 MHz in its low-Kvco cases. Over the three corners the cases spread by a ratio of 1.58, against 1.83 for the limits, so one scale of the loop gain centres them. Bandwidth follows Icp·R1 almost in proportion (1.2 times the pump gain gave 1.19 to 1.20 times the bandwidth in the model bench).

## Choice of R1

The loop gain is Icp·R1·Kvco/N, so either Icp or R1 can centre it. We raised R1 from 6.80 to 7.48 kΩ (rppd, 2 by 57.27 µm) and kept Icp at 410 µA with its trim steps of 30 µA (350, 380, 410 and 440 µA, about 7% a step).

- A larger Icp costs headroom at the slow corner, where the PMOS source already has only 0.15 to 0.2 V at VH with 1.14 V and where its loss of current set a 70 ps static error before the pump's gate levels were made stiffer (doc/notes/pump-delivered-charge.md). 10% more current would take that headroom again.
- In loop.py, 1.19 times R1 and 1.19 times Icp give the same bandwidth within 0.5% and a phase margin within 1°, because the zero (R1·C1 about 300 ns) lies far below the crossover and the pole of R1 with C2 stays above 12 MHz.
- R1's thermal noise rises with √R1, about 5% in its own contribution.

The trim keeps its four steps, so a part can still be moved by ±7% or ±15% from the untrimmed setting.

## After

Runs of commit adb8409 (`signoff sim signoff/sarfwd.toml model loop pump cycles --corner typical,slow,fast`, extracted core, schematic blocks). The sign-off figures of the final commit are in the README.

| Corner | bw_mhz (model) | pm_deg, least | bw_fit_mhz (settling) | loop-gain factor | agreement, behavioural / sampled (%) |
|---|---|---|---|---|---|
| typical | 3.55 to 5.15 | 56.8 | 4.58 | 0.98 | 3.0 / 4.5 |
| slow | 3.35 to 4.92 | 55.7 | 4.03 | 0.92 | 6.9 / 11.3 |
| fast | 3.67 to 5.02 | 57.4 | 4.55 | 1.00 | 4.0 / 8.1 |

The fitted R1 is 7.44, 8.34 and 6.63 kΩ at typical, slow and fast. Every case lies 11% or more above 3.0 MHz and 6% or more below 5.5 MHz. The settling run at slow still carries 0.92 of the sampled model's gain, from the up side's loss over pulses that follow each other (doc/notes/model-loop-gain.md), so its bandwidth sits 8% below the model's at the same operating point. The pump's static error (16.9, 26.4 and 21.2 ps), spur (-70.4, -66.1 and -73.4 dBc) and the cycles bench's correction (3.63, 2.04 and 5.43 mV) stay met with the larger R1.
