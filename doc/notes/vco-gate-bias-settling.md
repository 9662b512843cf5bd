# Varactor gate biases that hold still

The three varactor gate buses (vg0, vg1, vg2) leave the bias block with holds of their own, placed beside the core at the end of the bias lines:

| Bus | Source | Source resistance | Hold (beside the core, plus the core's 0.49 pF) | Share of a vtune step the bus takes |
|---|---|---|---|---|
| vg2 | vmid plus the Vgs of an NMOS diode, generator at 25 uA | 1.7 kOhm filter behind the generator's loop | 8 pF | about 0.6% |
| vg1 | eight reference units (100 uA) into 2 + 6.5 kOhm of rppd | 8.5 kOhm | 1 pF | about 1% |
| vg0 | tap of the same divider | 6.5 kOhm | 1 pF | about 0.7% |

The levels and their tracking are those of doc/notes/vco-kvco-cold.md. vg1 and vg0 keep the string's ratios because the divider is the old one at four times its current and a quarter of its resistance, and the hot pull-down is four times wider, so it drops the same voltage. vg2's diode, sink, source and amplifier all run at four times their current at the same current density, so vg2 does not move. Each wire of the three buses carries an estimated 20 fF (about 200 um of Metal2). The bias block draws 0.116 mA more at 1.2 V (0.656 to 0.795 mW in bias_check, typical) and 0.122 mA more at 1.26 V.

## What was seen

`make crossings` on the design of commit 7512e5d stopped the model bench at ff, 1.14 V, 125 °C with bcs passives, because the bank fit missed code 16 at VH by 4.30 MHz against its 3 MHz limit. The lock code's seven-point runs and the survey's three-point runs disagreed on the tuning swing.

## Cause

The vco and model benches start their transients from the operating point, wait 2.5 ns for the first point and 1.5 ns after each later vtune step, and measure for 1 ns. The varactors couple about 45 fF (top slice) and 15 fF (each lower slice) from vtune onto the gate buses. On the core's 0.49 pF alone, behind the generators' 26 to 34 kOhm, the buses followed each step by 2 to 9% of it and relaxed over about 10 to 30 ns. Across the seven-point sweep they climbed steadily, so the sweep read the top of the window low.

- A 0.38 V step of vtune (VL to VH) moved vg2 by +33 mV, vg1 by +11 to +14 mV and vg0 by +8 to +10 mV.
- When the tank started at VL at ff, 1.14 V, 125 °C, vg2 rose by 50 mV within 2 ns and took about 40 ns to come back.
- vg2's sensitivity is about -110 MHz/V against a Kvco of 120 to 170 MHz/V, so vg2 carried most of the error.

A run with ideal buses (each gate bus driven by a unity-gain source from its generator, scratch copy of the bias block) shows what the core leaves when the buses are held perfectly still. Its errors come from the core's own transients: each varactor gate is kicked by about a third of a step and relaxes through its 15 kOhm in about 1.5 ns, and the tank's amplitude and the bank's parked nodes settle over tens of nanoseconds after the start. These lie in the drawn core and are not touched here.

## Fix

- The holds take the coupled charge, so a step moves each bus by about 1% of itself or less. vg2 takes the largest hold because its sensitivity is the largest.
- The divider of vg1 and vg0 runs at four times its current into a quarter of its resistance, which keeps the levels and gives the holds 10 to 13 ns time constants and start-up within the Bias step.
- vg2's generator runs at four times its current. At its old current it could not charge 8 pF within the Bias step at ss, 1.14 V and 125 °C, because the PMOS source sits in triode there and the amplifier's output slewed back from the rail in about 200 ns (314 ns to within 5 mV at typical). Its filter went from 30 to 1.7 kOhm, which keeps the 11 MHz corner that 30 kOhm gave into 0.49 pF.
- With the lower holds at 2 pF each, vg1 came within 5 mV only 326 ns after en at ss, 1.14 V, 125 °C (267 ns before). 1 pF each brings it to 250 ns. Their sensitivity near VH is small, so the larger share they take costs little.

## Seven-point sweep

The sweep is vco.tuning_points at the lock code, run by vco.transient_deck as the bench runs it, and again with the start and every settle time set to 40 ns in a scratch copy of the schedule (the bench's waits are unchanged). Hand runs on the extracted core (SARFWD_EXTRACTED=1), with the corner set through the SIGNOFF_* variables as benches/crossings.py sets them. Before is main's bias block (commit 0f431b2), after is this one. Run folders: /work/runs/gates_before, /work/runs/gates_after and /work/runs/gates_ideal (ideal buses), each with CORNER_bench_cCODE and CORNER_settled_cCODE.

Typical, code 13:

| vtune (V) | Before, as read (GHz) | Before, settled (GHz) | After, as read (GHz) | After, settled (GHz) |
|---|---|---|---|---|
| 0.350 | 5.96501 | 5.96481 | 5.96486 | 5.96474 |
| 0.400 | 5.97261 | 5.97211 | 5.97259 | 5.97217 |
| 0.500 | 5.98733 | 5.98752 | 5.98776 | 5.98769 |
| 0.600 | 6.00138 | 6.00324 | 6.00296 | 6.00344 |
| 0.700 | 6.01678 | 6.02003 | 6.01972 | 6.02019 |
| 0.800 | 6.03077 | 6.03441 | 6.03431 | 6.03454 |
| 0.850 | 6.03762 | 6.04068 | 6.04100 | 6.04073 |

ff, 1.14 V, 125 °C, bcs passives, code 16:

| vtune (V) | Before, as read (GHz) | Before, settled (GHz) | After, as read (GHz) | After, settled (GHz) |
|---|---|---|---|---|
| 0.330 | 5.99398 | 5.99411 | 5.99387 | 5.99409 |
| 0.380 | 6.00021 | 6.00013 | 6.00025 | 6.00020 |
| 0.475 | 6.01316 | 6.01384 | 6.01368 | 6.01397 |
| 0.570 | 6.02660 | 6.02832 | 6.02789 | 6.02848 |
| 0.665 | 6.03990 | 6.04332 | 6.04257 | 6.04346 |
| 0.760 | 6.05359 | 6.05788 | 6.05721 | 6.05796 |
| 0.810 | 6.06055 | 6.06458 | 6.06427 | 6.06457 |

Kvco as read against settled, from the slope between neighbouring points and from the chord from VL to VH:

| Segment (V) | Typical before | Typical after | Typical, ideal buses | ff hot before | ff hot after | ff hot, ideal buses |
|---|---|---|---|---|---|---|
| first (0.05 V, below VL) | +4.1% | +4.0% | +4.2% | +3.5% | +4.3% | +5.0% |
| VL to the lower quarter | -4.5% | -2.3% | -1.4% | -5.5% | -2.4% | -1.4% |
| lower quarter to vmid | -10.6% | -3.4% | -2.7% | -7.2% | -2.1% | -0.9% |
| vmid to the upper quarter | -8.3% | +0.0% | +0.4% | -11.3% | -2.0% | -1.4% |
| upper quarter to VH | -2.7% | +1.7% | +1.9% | -6.0% | +1.0% | +0.9% |
| last (0.05 V, above VH) | +9.1% | +8.0% | +7.0% | +3.9% | +6.7% | +5.6% |
| chord VL to VH | -6.64% | -1.03% | -0.48% | -7.56% | -1.38% | -0.71% |

The chord reads 154.3 against 155.9 MHz/V at typical and 149.9 against 152.0 MHz/V at ff hot (145.4 and 140.5 before). The slope of the bench's cubic fit reads within 2.7% of the settled one from VL to the upper quarter point at both corners, against up to 10.4% before. At VH the cubic reads +5.7% (typical) and +4.0% (ff hot), and the ideal buses give +5.3% and +3.3% there.

So the chord now lies within 2% of the settled figure, and the buses add at most 1.2% to any segment beyond what ideal buses leave. The 0.05 V segments at both ends of the sweep and the lower quarter at typical stay outside 2% even with ideal buses, because the core's own transients after each step (about 0.5 to 0.9 MHz 1.5 ns after a 0.1 V step inside one settled run) do not cancel between points of different step size.

## Start-up and vtune step

Hand runs of the vco bench's blocks with the tank started at VL, held for 20 ns, then vtune stepped from VL to VH in 0.1 ns and held for 40 ns, extracted core. Run folders /work/runs/gates_step_before and /work/runs/gates_step_after.

| Point | vg2 rise at the tank's start, before / after (mV) | vg2 move on the 0.38 V step, before / after (mV) | vg1, vg0 move on the step, before / after (mV) |
|---|---|---|---|
| typical, code 13 | none / none | +32.9 / +2.6 | +11.0, +7.8 / +3.8, +2.8 |
| ff, 1.14 V, 125 °C, bcs, code 16 | +53.5 / +4.5 | +33.8 / +2.5 | +14.3, +10.4 / +4.9, +3.7 |

The sweep's first point (VL less 0.05 V) showed no start-up rise at either corner, before or after.

## Bias block alone

bias_check (hand run, typical, /work/runs/gates_bias_before and /work/runs/gates_bias_after) prints the same levels to 0.1 mV before and after: vg0 0.6493, vg1 0.8489 and vg2 1.1121 V at 1.2 V, vg2 from 1.0710 to 1.1524 V over the supplies and temperature ends. ib_tail settles 153.9 ns after en against 146.0 ns before. The same check with ss devices and wcs passives (/work/runs/gates_bias_main_slow, /work/runs/gates_bias_after_slow) and with ff devices and bcs passives (gates_bias_main_fast, gates_bias_after_fast) gives the same levels to 0.1 mV before and after, vg2 from 1.0971 to 1.1809 V and from 1.0458 to 1.1263 V over the supplies and temperature ends, so vg2 is raised nowhere. ib_tail settles in 200.0 and 113.5 ns there (194.0 and 110.0 before), and the block's power at 1.2 V rises from 0.602 to 0.727 mW (ss) and 0.724 to 0.880 mW (ff).

A transient of the block alone from a 0 V supply, en rising at 1 us, the core's 0.49 pF on each pin, a 20 uA, 2 ns kick into vg2 at 3 us (scratch runs in /work/runs/gates_start_before and /work/runs/gates_start_after):

| Point | Within 5 mV after en, vg0 / vg1 / vg2, before (ns) | After (ns) | vg2 peak on the kick, before / after (mV) |
|---|---|---|---|
| tt, 1.2 V, 27 °C | 180 / 186 / 139 | 160 / 163 / 139 | +80.6 / +4.8 |
| ss, 1.14 V, 125 °C, wcs | 262 / 267 / 221 | 246 / 250 / 218 | +73.9 / +4.3 |
| ss, 1.14 V, -40 °C, wcs | 219 / 226 / 192 | 191 / 194 / 187 | +73.7 / +4.3 |
| ff, 1.26 V, -40 °C, bcs | 135 / 139 / 103 | 116 / 120 / 102 | +88.5 / +5.3 |
| ff, 1.26 V, 125 °C, bcs | 157 / 160 / 112 | 142 / 145 / 112 | +88.7 / +5.3 |

The final levels match before and after at every point, and no bus rings after the kick.

## Oscillator bench

`signoff sim signoff/sarfwd.toml vco --corner typical,slow,fast -j 3 --out /work/runs/gates_vco`, extracted core, against the README's run of commit 8a1b615:

| Row | Limit | Typical before / after | Slow before / after | Fast before / after |
|---|---|---|---|---|
| range_low (GHz) | at most 5.85 | 5.465 / 5.4656 | 5.295 / 5.2959 | 5.635 / 5.6363 |
| range_high (GHz) | at least 6.15 | 6.483 / 6.4905 | 6.362 / 6.3673 | 6.586 / 6.5950 |
| band_overlap (%) | at least 30 | 72.2 / 81.6 | 44.3 / 50.7 | 83.9 / 122.7 |
| output_swing (mV) | at least 300 | 533 / 533.3 | 407 / 407.2 | 638 / 637.5 |
| device_stress (V) | at most 1.32 | 1.266 / 1.266 | 1.234 / 1.235 | 1.297 / 1.297 |

Every row is met. The top of each band now reads higher, which raises range_high by 5 to 9 MHz and band_overlap, because the probe runs' VH points were read before the buses settled (doc/notes/vco-probe-settling.md). The bench's Kvco chord over the covering bands is 141.5 to 163.9 MHz/V at typical, against 134.2 to 156.3 before (doc/notes/vco-kvco-cold.md).

## Noise

Output noise density of each bus with the core's hold and gate network as its load, from benches/decks/gate_bias_noise.sp at typical, vtune at vmid (run through simrun.run_deck, folders /work/runs/gates_noise_before and /work/runs/gates_noise_after), schematic bias block:

| Bus | 1 MHz before / after (nV/sqrt(Hz)) | 10 MHz before / after (nV/sqrt(Hz)) |
|---|---|---|
| vg0 | 163.5 / 143.0 | 54.3 / 42.8 |
| vg1 | 213.4 / 186.9 | 72.4 / 57.6 |
| vg2 | 77.1 / 76.0 | 40.8 / 19.7 |

At 1 MHz the reference loop's noise on vbp sets vg0 and vg1, and it scales with the level, so the lower resistance helps little there.

## Remaining pair

After a step the buses return with time constants of 8 to 12 ns (about 13 to 19 MHz). These are the same before and after, which points to the core's own relaxation feeding them rather than the buses' own time constants. The buses now take a tenth of the charge they took, so the pair carries about 0.5% of Kvco at typical and 0.7% at ff, 1.14 V, 125 °C (the bench's chord against that of the ideal buses, both read as the bench reads), against 6.3% and 6.9% before. The loop's crossover at 3 to 5 MHz lies below the pair, and the loop sees Kvco within that share of the settled one.

The model carries the pair (loop.LoopParameters gate_share and gate_tau, set by fits.with_gate_pair in the model and noise benches) with the larger of the two measured shares, 0.7%, and 12 ns at every corner. Against the same cases without it, every phase margin falls by 0.07 to 0.08° and every bandwidth rises by under 0.01 MHz (the 58 cases of the model bench at slow in /work/runs/m1/slow, design of commit 1f2c8f9).

## Not run

The bias block's mismatch was not run on this design. The model bench and `make crossings` were run on the merged design with the hold of doc/notes/sh-switch-pulse.md (doc/notes/loop-c2-hold-load.md), and the bank fit at ff, 1.14 V, 125 °C with bcs passives now holds with a worst miss of 0.72 MHz. The holds' area (10 pF of MIM, about 6,700 um²) and their placement beside the core are an estimate until the bias block is drawn.
