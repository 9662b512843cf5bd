# Loop bandwidth at the crossings

The loop gain is Icp·R1·Kvco/N. Kvco follows the tank amplitude, which follows the tail current, and the tail's reference is a diode's Vgs across rppd. The pump's reference forced VDD/2 across rppd, and R1 is rppd too, so Icp·R1 moved with VDD alone. That balances the signed-off corners, where process and passives move together, but not the crossings where they move apart.

## What failed

`make crossings` on the extracted core (the crossings report, before this change) put the model bench's bandwidth outside 3.0 to 5.5 MHz at both crossings of passives against transistors, and two crossings stopped before they gave a bandwidth.

| Crossing | Bandwidth (MHz) | Least phase margin (deg) | Tail current, bias block in DC (uA) |
|---|---|---|---|
| ss, 1.14 V, 125 °C, bcs passives | 2.59 to 3.93 | 55.0 | 127.7 |
| ff, 1.26 V, -40 °C, wcs passives | 4.44 to 6.41 | 53.5 | 80.4 |
| ss, 1.14 V, -40 °C, wcs passives | stopped on the bank fit | | 92.5 |
| ff, 1.14 V, 125 °C, bcs passives | stopped on a time step too small | | 110.0 |

The tail is 97.5 uA at slow and 103.9 uA at fast, where the passives follow the process, against 100.3 uA at typical. With ss devices and bcs passives it runs 31% above slow, so the amplitude is larger and Kvco falls (148 against 168 MHz/V at the lock code). With ff devices and wcs passives it runs 23% below fast and Kvco rises (171 against 148 MHz/V). The same passives that move the tail move R1 the other way, so Icp·R1 does not take any of it up.

## The two stopped crossings

- Fast and hot at 1.14 V stopped in an oscillator transient of every bench (code 17 in the model and pump benches, code 0 in the vco bench). We reran the vco bench's deck by hand: it stops 4 fs after the start with vtune at 0.05 V, and only on the extracted core. The schematic core, vtune started at 0.15 V, or 1.2 V supply all run, and neither gear integration nor a larger gmin helps. tran's tstep also sets its first step, and the bench gave tstep the 3.3 ps step limit. The vco bench now gives tstep 10 fs and keeps the 3.3 ps limit. That transient then runs to its end in 12.7 CPU s, against 9 to 11 s for the same transient at the other crossings. The model, pump and vco benches now run to their end at that crossing.
- Slow and cold stops because the bank fit misses code 0 at VH by 3.25 MHz against its 3 MHz limit. We reran the lock code's rising run by hand and refitted the same points. Code 8 misses by -1.2 to -2.8 MHz at all three points, code 24 by 3.0 MHz at vmid, and code 0's swing over the window by 4.7 MHz, so the tuning law changes its shape with the code more than the fit's one linear term in the code allows. A second swing term, a cubic bank or a weight of its own for bit 3 brings the worst miss to 2.9 to 3.2 MHz, and a second swing term with bit 3's weight to 2.8 MHz. That is too close to the limit to count as a mend, and a second swing term needs a change of the oscillator model in Verilog-A and in both loop decks, so no mend is made. A model bench run in a scratch copy with the limit at 3.5 MHz (the design as it was, with the first-step change) gives 2.45 to 5.21 MHz and 50.2 degrees. Kvco spans 104 to 192 MHz/V over the covering bands and the window, lowest at VH. The bandwidth's ratio of 2.13 within one crossing exceeds the 1.83 of the limits, so no pump current or R1 can place this crossing, whatever its centre. At ss and -40 °C the threshold voltage is highest and each slice's C-V step sits lowest in vtune, so the top slice's step leaves the window at VH. Varactor gate biases that rise with the threshold voltage would move the steps back, which was not tried.

## Attempts

Each attempt keeps the tail and the core as they are and changes the pump's reference and R1. Figures are the model bench's bw_mhz (least and largest over every covering band, Kvco extreme and duty) on the extracted core. Typical, slow and fast come from `signoff sim signoff/sarfwd.toml model --corner C` for attempts 2 and 3 and from hand runs of benches/model.py for attempt 1. The crossings are hand runs with the settings of benches/crossings.py, one ngspice at a time.

| Attempt | Typical | Slow | Fast | ss, bcs | ff, wcs | ff, 1.14 V, hot | Least margin (deg) |
|---|---|---|---|---|---|---|---|
| before, R1 7.48 kOhm | 3.53 to 5.11 | 3.34 to 4.91 | 3.62 to 4.92 | 2.59 to 3.93 | 4.44 to 6.41 | 2.72 to 4.32 | 53.5 |
| 1. Icp from the tail's reference, R1 7.16 kOhm | 3.38 to 4.90 | 3.61 to 5.33 | 3.11 to 4.18 | 2.91 to 4.44 | 3.58 to 5.31 | not run | 55.0 |
| 2. three quarters of Icp from Vgs across rppd and rhigh (1:1), R1 7.15 kOhm | 3.37 to 4.89 | 3.62 to 5.34 | 3.23 to 4.36 | 3.10 to 4.73 | 3.42 to 5.10 | 2.91 to 4.89 | 55.0 |
| 3. as 2 with rhigh at 70% of the resistor, Icp 0.85 times, R1 8.05 kOhm | 3.28 to 4.71 | 3.64 to 5.26 | 3.16 to 4.25 | 3.27 to 5.03 | 3.24 to 4.80 | 3.09 to 5.12 | 54.0 |

The "before" figures at the last crossing come from a scratch copy with the first-step change alone. Slow and cold stopped on the bank fit with attempt 3 as before and was not run with attempts 1 and 2.

- Attempt 1 mirrors the pump's input from vbt, the tail's own reference, so Icp follows Vgs/R. It lifts Icp with ss devices and bcs passives by 24% and lowers it with ff and wcs by 17%, but rppd under the Vgs cancels against R1 again, so only the process and the supply are taken up and the passives' share of the spread stays. Slow rises by 15% and fast falls by 12% at the same time. At ss, 1.14 V and bcs the pump then runs at about 510 uA DC and delivers 0.90 of it at vmid (0.93 before), because its sources lose headroom, and the crossing stays 3% short. Dropped.
- Attempt 2 gives the pump a reference loop of its own that forces the tail diode's Vgs across rppd and rhigh in series, and takes a quarter of Icp from vbp as before. rhigh spreads by ±25% against rppd's ±10%, so Icp·R1 now falls at wcs and rises at bcs. Both passives crossings come inside. rhigh's -2300 ppm/K raises Icp at 125 °C, and at ff, 1.14 V and 125 °C the least case (VL, where Kvco and the delivered charge are both lowest) rose by only 0.58 of the rise in Icp, in logarithms, so that crossing stays 3% short. The pump rows stay met at the three corners (reference spur -70.4, -66.1 and -73.6 dBc, static error 16.8, 36.5 and 23.8 ps). Dropped for attempt 3.
- Attempt 3 moves more of the resistor to rhigh, which favours bcs over wcs and loosens the process term, and runs the pump at 0.85 of its current with R1 raised to match. The pump's sources keep more headroom where they run hardest (ss or ff, 1.14 V, hot), so the same loop gain costs less current there. Kept.

Attempts 2 and 3 were chosen from the DC currents of the bias block at each corner and crossing and from the bandwidths of the earlier runs, scaled by the measured gain of bandwidth on Icp at each of them (0.58 to 0.94 in logarithms). The model bench then ran each chosen design. The predictions held within 2%, except for attempt 2 at ff, 1.14 V and 125 °C, which was scaled before that crossing's gain was known and came out 6% below.

## Result

Attempt 3 is in spice/bias.spice and spice/lpf.spice.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Pump input from the bias block, DC (uA) | 21.3 | 21.2 | 23.3 |
| Untrimmed pump DC current up / down at vmid (uA) | 354 / 353 | 340 / 353 | 399 / 385 |
| bw_mhz | 3.28 to 4.71 | 3.64 to 5.26 | 3.16 to 4.25 |
| pm_deg, least | 57.2 | 54.0 | 57.6 |
| Cold start lock (us) | 6.35 | 6.27 | 6.14 |
| Reference spur (dBc) | -70.4 | -66.1 | -73.6 |
| Static phase error (ps) | 24.0 | 26.5 | 29.1 |
| Delivered charge over DC current, 25 to 200 ps | 0.923 to 1.020 | 0.865 to 1.004 | 0.933 to 1.017 |

The model figures are from `signoff sim signoff/sarfwd.toml model --corner C` and the pump figures from `signoff sim signoff/sarfwd.toml pump --corner C --samples 0` (extracted core, schematic blocks). The vco bench (`signoff sim signoff/sarfwd.toml vco --corner C`) gives every row's figure at the three corners as before to the printed digits, so the first-step change moves none of them. The pump's mismatch samples and the loop, cycles, logic and drift benches were not rerun.

At the crossings the model bench gives 3.27 to 5.03 MHz with ss devices and bcs passives, 3.24 to 4.80 MHz with ff devices and wcs passives, and 3.09 to 5.12 MHz at ff, 1.14 V and 125 °C. Slow and cold still stops on the bank fit and is out of reach for any loop gain, as above. The pump and vco benches run at all four crossings, with a static error of 18.0 to 59.8 ps and a spur of -66.1 to -72.7 dBc.

Things to know about the new reference:

- The untrimmed pump current at typical is now about 350 uA, against 410 uA before, and R1 is 8.05 kOhm. The trim steps keep their ratios to it.
- At typical process the pump's input moves from 19.3 uA at -40 °C to 24.9 uA at 125 °C (-10% and +17% against 27 °C), because of rhigh's temperature coefficient. No row binds the loop bandwidth at those points, and the drift bench, which ramps the temperature at typical, was not rerun.
- The new loop copies the tail reference's amplifier and starts from the same bias. Its pull-up on vbq turns the pump's input off with the bias block's enable.
