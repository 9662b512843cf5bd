# Pump reference from like resistors

The pump's input was first made a mirror of vbp, the bias block's main reference, where the amplifier forces vmid (VDD/2) across an rppd resistor, and now mirrors vbt, the tail's reference, where the tail diode's Vgs lies across rppd (see the last section). R1 is rppd as well, so with vbp Icp·R1 followed VDD and the ratio of two rppd resistors, and no temperature coefficient but the small difference between their heads. The mirror is four fingers of 0.41 of a reference unit (xcp_mirror and xcp_cascode), sized for the same 21.3 uA into the pump at typical as before, so the pump still runs at about 354 uA untrimmed and R1 stays at 8.05 kOhm. The pump's own reference loop (rppd and rhigh in series under the tail diode's Vgs) is gone, with its amplifier, its 1 pF gate capacitor and its pull-up.

## What failed

Three quarters of the pump's input came from the tail diode's Vgs across rppd and rhigh in series, and a quarter from vbp (the note on the loop bandwidth at the crossings, attempt 3). The kit draws rhigh and rppd from independent statistics (σ about 8.3% and 3.3%), and rhigh has -2300 ppm/K, so Icp·R1 followed a ratio of two resistor types and rhigh's temperature coefficient:

- At typical process and -40 °C, Icp·R1 fell by 10% where Kvco is lowest, and the model bench gave 2.80 to 4.40 MHz on the extracted core (the design review's finding I1).
- At typical with rhigh at 1700 Ω/sq and rppd at 234 Ω/sq, Icp·R1 fell by 14% (I2).
- At ss, 1.14 V, 125 °C with bcs passives, the pump ran at 490 / 534 uA (up / dn at VH), 8.5% apart, and delivered 0.73 to 0.78 of its DC current at VL (I4).

## Choice of the voltage

The two candidates keep R1 and the reference on rppd and differ in the voltage across the reference: VDD/2 (vbp) or the tail diode's Vgs. For the Vgs case the same four fingers were put on vbt, the tail's own reference, which forces that Vgs across 49.6 kOhm of rppd at the same 12.5 uA at typical.

DC runs of benches/decks/pump_reference_dc.sp (bias block and pump, schematic, out held at each point with one side on, R1 from a replica of the filter's resistor). Icp is the mean of up and dn at vmid. The rhigh and rppd crossings use the kit's resistor models with the two sheet resistances set apart (typ otherwise).

| Point | Process, VDD, temperature, passives | Icp, before / VDD/2 / Vgs (uA) | Icp·R1 against typical, before / VDD/2 / Vgs (%) |
|---|---|---|---|
| typical | tt, 1.2 V, 27 °C, typ | 353 / 354 / 355 | 0 / 0 / 0 |
| slow | ss, 1.14 V, 125 °C, wcs | 347 / 294 / 338 | +10.0 / -6.7 / +6.9 |
| fast | ff, 1.26 V, -40 °C, bcs | 392 / 425 / 377 | -1.1 / +7.3 / -5.3 |
| typical, cold | tt, 1.2 V, -40 °C, typ | 320 / 356 / 344 | -10.4 / -0.2 / -3.9 |
| typical, hot | tt, 1.2 V, 125 °C, typ | 408 / 345 / 368 | +17.8 / -0.6 / +5.8 |
| slow and cold | ss, 1.14 V, -40 °C, wcs | 270 / 301 / 319 | -16.6 / -7.3 / -1.9 |
| fast and hot | ff, 1.14 V, 125 °C, bcs | 465 / 364 / 385 | +20.9 / -5.6 / -0.2 |
| ss with bcs passives | ss, 1.14 V, 125 °C, bcs | 515 / 356 / 439 | +33.8 / -7.4 / +13.6 |
| ff with wcs passives | ff, 1.26 V, -40 °C, wcs | 269 / 351 / 295 | -17.0 / +8.2 / -9.5 |
| rhigh high, rppd low | tt, 1.2 V, 27 °C, 1700 and 234 Ω/sq | 339 / 391 / 405 | -13.6 / -0.3 / +2.9 |
| rhigh low, rppd high | tt, 1.2 V, 27 °C, 1020 and 286 Ω/sq | 379 / 323 / 314 | +17.9 / +0.3 / -2.5 |

We took VDD/2.

- Over the eleven points Icp·R1 spans -7.4 to +8.2% with VDD/2 and -9.5 to +13.6% with Vgs. With VDD/2 the supply's ±5% is most of it, and the rest, 1 to 3%, follows the process.
- With VDD/2 it moves by less than 1% from -40 to 125 °C at typical. The diode's Vgs rises with temperature and with slow devices, so with Vgs Icp·R1 moves by -3.9% and +5.8% at the temperature ends and falls in the cold, where Kvco is lowest (I1).
- The Vgs case holds Icp·R1 up at slow and cold (-1.9% against -7.3%), where Kvco is lowest of all (I3). It lowers Icp·R1 at typical and -40 °C by 3.9% and widens the spread over the points, so we leave slow and cold to the Kvco work and the loop-gain calibration.

## Pump bench

`signoff sim signoff/sarfwd.toml pump --corner C --samples 0 -j 1 --out /work/runs/pumpref_C` (schematic pump, filter, hold and bias, extracted core as the varactor load). The before figures are the README's, from the sign-off run of 59bb3ba, except the currents at VH, which come from the DC deck with the earlier bias block.

| Figure | Typical, before / after | Slow, before / after | Fast, before / after |
|---|---|---|---|
| Reference spur (dBc) | -70.4 / -70.4 | -66.1 / -66.1 | -73.6 / -73.4 |
| Static phase error, worst of VL, vmid, VH (ps) | 24.0 / 24.0 | 26.5 / 22.6 | 29.1 / 26.2 |
| Delivered charge over DC current, 25 to 200 ps | 0.923 to 1.020 / 0.923 to 1.020 | 0.865 to 1.004 / 0.889 to 1.010 | 0.933 to 1.017 / 0.930 to 1.012 |
| The same at 1 ns | 0.912 to 0.975 / 0.912 to 0.975 | 0.796 to 0.948 / 0.857 to 0.961 | 0.919 to 0.975 / 0.914 to 0.973 |
| Up and dn at VH (uA) | 353, 354 / 353, 355 | 337, 355 / 289, 299 | 398, 386 / 430, 421 |
| Idle pump power at vmid (mW) | 1.04 / 1.04 | 0.96 / 0.82 | 1.23 / 1.34 |

At the I4 crossing (ss, 1.14 V, 125 °C, bcs passives) the pump bench ran by hand with the settings of benches/crossings.py (SARFWD_EXTRACTED=1, SARFWD_JOBS=1, SARFWD_HAND_ROOT=/work/runs/pumpref_ssbcs and the SIGNOFF_ variables of that crossing, `python3 benches/pump.py`). The before figures are those of the crossings report (make crossings).

| Figure | Before | After |
|---|---|---|
| Up / dn at VH (uA) | 490 / 534 | 346 / 365 |
| Mismatch, worst of VL and VH (%) | 8.5 | 5.3 |
| Delivered charge over DC current, 25 to 200 ps | 0.728 to 0.945 | 0.855 to 0.990 |
| The same at 1 ns | 0.562 to 0.857 | 0.738 to 0.933 |
| Static phase error (ps) | 59.8 | 31.0 |
| Reference spur (dBc) | -66.1 | -66.0 |
| Idle pump power at vmid (mW) | 1.34 | 0.98 |

The PMOS source's headroom (VDD less psrc with up on, from the DC deck) at VH is 0.224 V at ss with bcs passives (0.225 V before) and 0.186 V at ff, 1.14 V, 125 °C with bcs (0.193 V before). It is set by the switch's gate level vglp, whose diodes run at a share of Icp, so it hardly moves. The source now needs less of it, because it carries 346 uA there instead of 490 uA, and the up side's delivered charge at VL rose from 0.755 to 0.785 to 0.887 to 0.917. The down side now sets the low end at that crossing (0.855 at VH, 25 ps).

## Model bench

`signoff sim signoff/sarfwd.toml model --corner typical -j 1 --out /work/runs/pumpref_model_typical`, which runs typical at 27, -40 and 125 °C through the configuration's points, and the same with `--at temp=-40` into /work/runs/pumpref_model_cold, which gave the same figures at -40 °C (extracted core, schematic blocks). The before figures at 27 °C are the README's. Those at -40 and 125 °C come from the same commands on a copy of the tree at a0b82b7, with the earlier bias block (/work/runs/pumpref_model_cold_before and pumpref_model_hot_before).

| Figure, typical process | 27 °C, before / after | -40 °C, before / after | 125 °C, before / after |
|---|---|---|---|
| bw_mhz, least to largest | 3.28 to 4.71 / 3.28 to 4.71 | 2.80 to 4.40 / 3.12 to 4.91 | 3.46 to 5.11 / 3.01 to 4.37 |
| Cases below 3.0 MHz, of 72 | 0 / 0 | 12 / 0 | 0 / 0 |
| pm_deg, least | 57.2 / 57.2 | 57.3 / 56.5 | 56.6 / 57.9 |
| Cold start lock (us) | 6.35 / 6.35 | 6.20 / 6.20 | 6.42 / 6.42 |

Over the three temperatures the bandwidth at typical now spans 3.01 to 4.91 MHz (a ratio of 1.63), against 2.80 to 5.11 MHz (1.82) before. What is left of its movement with temperature is Kvco's own. The hot end now sits 0.3% above 3.0 MHz, because the pump no longer rises by 18% there, and the re-centring of Icp and R1 must keep it inside.

## Bias block

`SARFWD_HAND_ROOT=/work/runs/pumpref_bias_check_after python3 benches/bias_check.py` (typical, with the supply at 1.14, 1.2 and 1.26 V and the temperature at -40 and 125 °C). The pump's input is 21.32 uA (21.31 before). It moves by 10.1% from 1.14 to 1.26 V, as the other mirrors on vbp do, and by -3.0% from -40 to 125 °C (+26.4% before), which is rppd's own coefficient and cancels against R1. The block draws 0.608 mW (0.630 before), and the start-up after enable is as before (tail settled in 144 ns, 1.6% overshoot).

## Open

- The crossings of passives against transistors were not run on the model bench. Against the design before, Icp·R1 now falls by 31% at ss with bcs passives and rises by 30% at ff with wcs, where the tail still moves Kvco the other way (the design review's finding K2). Those crossings wait on the oscillator's amplitude loop, and the pump current and R1 are re-centred after it.
- The delivered charge at ss with bcs passives (0.855) and at slow (0.889) stays below the 0.95 of the design review's target, from the down side for short pulses, as the note on the pump's delivered charge describes.
- The pump's mismatch samples and the loop, cycles, noise, drift and vco benches were not rerun.

## Vgs after the temperature ends

The model bench at the four temperature ends reversed the choice. The pump's mirror (the same four fingers) now sits on vbt, so Icp·R1 follows the tail diode's Vgs and a ratio of two rppd resistors. Runs of the model bench with the gate biases of the time (taps 13, 17 and 22), extracted core, schematic blocks: VDD/2 from a copy of the tree at 3cad532 (`signoff sim signoff/sarfwd.toml model --corner slow,fast -j 2 --out /work/runs/vdd2_model_sf`, and the section above for typical), Vgs from 625d74e (`--corner typical`, `slow` and `fast` into /work/runs/vgs_model_typ, vgs_model_slow and vgs_model_fast).

| Point | bw_mhz, VDD/2 | bw_mhz, Vgs | Change of the least case (%) |
|---|---|---|---|
| typical | 3.28 to 4.71 | 3.28 to 4.70 | 0 |
| slow (ss, 1.14 V, 125 °C, wcs) | 3.10 to 4.45 | 3.54 to 5.03 | +14 |
| fast (ff, 1.26 V, -40 °C, bcs) | 3.37 to 4.62 | 3.01 to 4.11 | -11 |
| typical, -40 °C | 3.12 to 4.91 | 3.00 to 4.71 | -4 |
| typical, 125 °C | 3.01 to 4.37 | 3.18 to 4.61 | +6 |
| slow, -40 °C | 2.30 to 4.78 | 2.43 to 5.00 | +6 |
| fast, 125 °C | 2.68 to 4.45 | 2.68 to 4.45 | 0 |

With either voltage the two cold and hot ends miss 3.0 MHz by the spread of Kvco across the window, which the gate-bias work addresses. What the pump's reference decides is how the points sit against each other once that spread is narrowed. VDD/2 keeps typical's temperature ends apart only by Kvco's own movement, but it moves Icp·R1 by ±5% with the supply, and the supply's ends come with the process ends (slow at 1.14 V, fast at 1.26 V), where Kvco already sits lowest and highest. The Vgs rises at ss and in the heat, and does not follow the supply, so the highest bandwidth of the fast corner comes down by 11% and the lowest of slow goes up by 14%, which leaves room for the re-centring. It also answers the crossings of passives against transistors (the design review's K2: 2.91 and 3.11 MHz with Vgs against 2.59 and 6.41 MHz with VDD/2 at ss with bcs and ff with wcs), because the tail, which sets Kvco through the amplitude, now moves the pump with it.

The bias block's own check (`SARFWD_HAND_ROOT=/work/runs/vgs_bias_check python3 benches/bias_check.py`, typical) gives 21.3 uA into the pump. It moves by 3.2% from 1.14 to 1.26 V (10.1% on vbp) and by +7.4% from -40 to 125 °C, as the tail does. The pump bench (`signoff sim signoff/sarfwd.toml pump --corner typical,slow,fast --samples 0 -j 3 --out /work/runs/vgs_pump`, schematic pump, extracted core as the load):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Reference spur (dBc) | -70.5 | -66.1 | -73.6 |
| Static phase error (ps) | 23.9 | 24.7 | 30.5 |
| Delivered charge over DC current, 25 to 200 ps | 0.923 to 1.020 | 0.870 to 1.005 | 0.934 to 1.019 |
| Up and dn at VH (uA) | 354, 356 | 329, 345 | 383, 371 |

At the I4 crossing (ss, 1.14 V, 125 °C, bcs passives; the pump bench run by hand with the settings of benches/crossings.py into /work/runs/vgs_x_ssbcs_pump) the pump runs at 422 / 452 uA at VH, 7.0% apart, and delivers 0.791 to 0.968 of its DC current from 25 to 200 ps, with a static error of 46.4 ps and a spur of -66.0 dBc. That is 20% above typical, against +43% with the first reference and -2% with VDD/2, and the model takes the delivered charge there as everywhere.
