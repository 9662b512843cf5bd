# One transient for the cycles probe and the ten cycles

The cycles bench starts the whole top level in lock and places the first reference edge 50 ps ahead of an fb edge. The fb edge and the open-loop tank frequency used to come from a separate 17.5 ns probe run, after which the ten-cycle run started again from time zero. Both now come from one transient, which the deck's control block stops, places and resumes.

## Placed run

The deck is the ten-cycle deck, with the reference source (Vref) and the PFD enable (Vpfd_en) parked at 0 V. The control block then:

- stops at 8 ns and waits for the first rising fb edge (F0),
- takes the tank period as the mean of 20 periods from 4 ns before F0, and predicts the fb edge 24 tank periods after F0 (F1),
- alters Vref to the reference train, with its first edge 50 ps plus the buffer delay plus half an edge ahead of F1, and Vpfd_en to a step 2 ns ahead of F1,
- stops 0.1 ns before pfd_en rises, writes the probe data and measures the tank frequency from 8 ns,
- runs on to F1 plus ten reference periods and a quarter when that frequency lies within 2 MHz of 6.0 GHz.

F1 is the first fb edge past 12 ns, the edge that the earlier bench placed against, so the ten cycles keep their timing. When the frequency is off, the run ends before the PFD starts. vtune is trimmed by the fitted Kvco and the same deck runs again from time zero, placed against its own fb edges. A trimmed run that is still off fails the bench.

The bench repeats each of these measurements on the written data and fails when one differs from what the control block printed beyond the rounding of its printout (0.02 to 0.05 ps, 20 kHz).

## Reference buffer delay

The sample-and-hold takes a sample after every falling edge of ref_buf. A reference pulse in the placed run would resample vtune before the ten cycles (by 4.2 mV at typical, 0.7 MHz of tank frequency). The delay therefore comes from a 0.4 ns run of the same deck with a reference edge at 0.1 ns, which costs 8 to 11 CPU s. It matched the old probe's delay at 10 ns to 0.001 ps (79.278 ps at typical, 106.168 ps at slow).

## Simulator details

- A voltage source schedules its next breakpoint only when a time point reaches its previous one, and an alter does not change that. A source parked at a far delay would therefore never meet its placed edges. The parked sources step through zero-height corners every 1 ns from 8 ns, and the next corner after the alter picks up the placed waveform. A test on ideal sources checks that the placed corners are time points.
- A stop at a set time leaves a breakpoint there. The search for F0 gives up after 3000 time points instead, so that no breakpoint falls inside the ten cycles.
- The sources keep the order of the old decks. With Vpfd_en moved behind the other controls, the slow corner's operating point failed gmin stepping and needed source stepping, and the 0.4 ns run took 35 CPU s instead of 11.
- ngspice reports the first pause as "Too many iterations without convergence". This is the last message of the operating point's gmin stepping, which ngspice keeps until the next report. The run itself is not affected.

## Accuracy

The prediction of F1 assumes that the divider's delay stays as it was at F0. The delay still settles in the first fb period, by 0.23 ps at typical, 0.67 ps at slow and 0.11 ps at fast, so the starting phase error reads 50.2, 50.7 and 50.2 ps. The trimmed corners used to be placed from probe edges retimed to the trimmed frequency, and started at 52.0 (slow) and 52.6 ps (fast).

The trim now uses the frequency from 8 ns up to the PFD start, the window in which the trimmed run is checked. The old probe averaged up to 17.5 ns, past a sample that its own reference pulse caused at 12 ns.

## Cost and results

CPU seconds of each deck as measured, with its time points. CPU time per point moved by up to 30% with the machine's load between these runs, so the points are the fairer measure. Replayed beside the fast run, the old typical decks took 141.5 and 419.8 CPU s.

| Corner | Before | After | Points |
|---|---|---|---|
| typical | probe 157.8 (5351), cycles 457.3 (16464) | refbuf_delay 10.6 (146), cycles 359.2 (16474) | 21815 to 16620 |
| slow | probe 130.8 (5349), cycles 394.7 (16419) | refbuf_delay 8.4 (144), cycles 77.3 (3233), trimmed 354.5 (16429) | 21768 to 19806 |
| fast | probe 151.2 (5350), cycles 433.0 (16428) | refbuf_delay 12.4 (145), cycles 102.1 (3243), trimmed 433.6 (16439) | 21778 to 19827 |

Slow and fast still need the trim, so they save only the shorter probe. Each run of the top level also pays its operating point, about 5 to 8 CPU s.

| Figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| count_error | 0 | 0 | 0 | 0 | 0 | 0 |
| correction_mv | 3.304 | 3.315 | 2.033 | 2.014 | 5.000 | 4.942 |
| power_mw | 11.576 | 11.576 | 9.029 | 9.029 | 14.663 | 14.663 |
| phase_error_start_ps | 50.0 | 50.2 | 52.0 | 50.7 | 52.6 | 50.2 |
| phase_error_final_ps | 22.1 | 22.3 | 39.2 | 39.7 | 29.8 | 31.3 |
| f_probe_ghz | 6.00141 | 6.00184 | 6.00261 | 6.00286 | 6.00244 | 6.00290 |
| f_start_ghz | 6.00185 | 6.00186 | 6.00025 | 6.00002 | 6.00015 | 5.99963 |

The corrections follow the starting phase error and the trimmed frequency. At typical the ten cycles run as before with every offset 0.13 to 0.21 ps larger, and the correction rises by 0.011 mV. At slow the start is 1.3 ps smaller and the trimmed tank 0.23 MHz slower, and the correction falls by 0.019 mV. At fast the start is 2.4 ps smaller, which lowers the correction, and the trimmed tank 0.52 MHz slower, which raises it, and the correction falls by 0.058 mV.

The fast trim lands 0.37 MHz low because the fitted Kvco (158.5 MHz/V) is about 11% below the slope that the two trimmed runs show in the top level (179 MHz/V). The old trim landed closer because its lower probe frequency happened to offset the same error.
