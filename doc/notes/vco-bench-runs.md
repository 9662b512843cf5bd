# Runs of the vco bench and of the lock band's guide

## The vco bench

The bench's rows (range, band overlap, output swing and device stress) need the frequency, swing and stress at VL, vmid and VH of every band near the range, and the stress at the pump's two compliance limits. They come from two kinds of run:

- guide runs of codes 0, 16 and 31 at the pump's limits, VL, vmid and VH,
- short runs at VL, vmid and VH of every code the guide predicts and of each neighbour of a covering code.

We dropped the seven-point runs at the first, last and lock covering codes. They served only the Kvco figures from a cubic, and no row of the bench uses Kvco. The loop's Kvco comes from the model bench's fitted bank and from the lock band's seven-point run, which the pump, loop and cycles benches still make.

In place of the cubic the bench prints the chord from VL to VH of each covering band (kvco_chord_mhz_per_v_cN, with its least and largest), and at the lock point the chord of the half window that holds it (lock_kvco_chord_mhz_per_v). The lock point is read between VL, vmid and VH alone, also on a guide run, so that a guide's points at the pump's limits never bend it. A short run reads VH up to about 1.5 MHz low (see the note "Probe runs read the top of the window low"), so a chord reads up to about 4 MHz/V low over the whole window and 8 MHz/V over the upper half.

## Figures before and after

The short and guide runs are the same decks as before, so every frequency, swing and stress they give is unchanged. A figure moves only where a seven-point run had replaced a short run of the same code.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| f_low_ghz (at most 5.85) | 5.4964, 5.4964 | 5.3252, 5.3252 | 5.6691, 5.6691 |
| f_high_ghz (at least 6.15) | 6.4648, 6.4648 | 6.3368, 6.3368 | 6.5722, 6.5722 |
| overlap_pct (at least 30) | 89.5, 89.5 | 79.2, 79.2 | 93.1, 93.1 |
| swing_mv (at least 300) | 532.3, 531.3 | 406.8, 405.9 | 637.5, 636.5 |
| stress_v (at most 1.32) | 1.253, 1.253 | 1.190, 1.190 | 1.312, 1.312 |
| Kvco from the cubics (MHz/V) | 141.5 to 184.5 | 147.1 to 192.6 | 133.0 to 172.8 |
| Kvco chords, VL to VH (MHz/V) | 148.2 to 173.1 | 155.2 to 176.7 | 141.0 to 165.6 |

In the five judged rows each cell gives the value with the seven-point runs and then without them. The cubics are those of the first, last and lock bands before, and the chords those of every covering band after. The least overlap sits between bands that had short runs only, at every corner, so it did not move. The least swing fell by about 1 mV, because the short run of the same band reads it slightly lower. The three seven-point runs cost 140 to 160 CPU seconds a corner, a fifth to a quarter of the bench.

## The lock band's guide

The lock band starts with one run each of codes 8, 16 and 24 at vmid, only to guess the code that holds 6.0 GHz. The seven-point run of that code (and of its neighbour when the guess misses) gives every figure. The guide's frequencies feed no figure.

The tank starts near its steady amplitude, and the start-up kick moves the frequency by up to 8 MHz in the first 0.5 ns. After 0.75 ns a slow drift of the varactor gates is left, within 2.5 MHz of the settled frequency, and it decays over several nanoseconds. The bands lie 26 to 34 MHz apart, so the guide now measures from 0.75 to 1.25 ns (three cycles) and stops, in place of 2.5 to 3.5 ns. Codes 8, 16 and 24 were run for 6 ns at each corner, and the table gives the continuous code where the guide's fit of 1/f^2 meets 6.0 GHz.

| Corner | Guide at 2.5 to 3.5 ns | Guide at 0.75 to 1.25 ns | Settled, 5 to 6 ns | Code chosen |
|---|---|---|---|---|
| Typical | 13.367 | 13.356 | 13.379 | 13 |
| Slow | 8.586 | 8.586 | 8.585 | 9 |
| Fast | 18.613 | 18.580 | 18.631 | 19 |

The guess is unchanged at every corner, and so is the lock code. The slow corner's guess lies 0.086 of a code from the rounding point with either guide. Each guide deck now takes about 5.5 CPU seconds against 8.5 to 13.
