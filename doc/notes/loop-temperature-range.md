# Loop bandwidth over the temperature range

The loop bandwidth must lie in 3.0 to 5.5 MHz at the three signed-off corners and at the four temperature ends that the limits add (typical and slow at -40 °C, typical and fast at 125 °C). The corners pair hot with ss and wcs and cold with ff and bcs, so before this work they hid the points where Kvco and Icp·R1 were both low.

Three changes took every point inside:

- The pump mirrors the tail's reference, so Icp·R1 follows the tail diode's Vgs and a ratio of two rppd resistors (doc/notes/pump-reference-like-resistors.md).
- The varactor gate biases come from generators of their own, which flatten Kvco within each code at ss and -40 °C and at ff and 125 °C (doc/notes/vco-kvco-cold.md).
- R1 went from 8.05 to 8.86 kOhm, and the hold switch is twice as wide for the phase margin at ss and -40 °C (doc/notes/sh-switch-cold.md).

## Re-centring

With the first two changes the seven points spanned 3.015 to 4.297 MHz (runs /work/runs/cold_merge_model_*), a ratio of 1.43 against the limits' 1.83, and the geometric centre lay 11% below that of the limits. Icp and R1 scale the bandwidth almost in proportion, and we took R1 for the reason given in the note on the first re-centring (the PMOS source's headroom at 1.14 V). A factor of 1.10 keeps the phase margin at ss and -40 °C, where it is least, and leaves about the same room at both limits.

Model bench at 527252c (`signoff sim signoff/sarfwd.toml model --corner C -j 2 --out /work/runs/fin_model_C` for typical, slow and fast, each running its own temperature end; extracted core, schematic blocks):

| Point | bw_mhz | pm_deg, least |
|---|---|---|
| typical | 3.60 to 4.64 | 56.4 |
| slow (ss, 1.14 V, 125 °C, wcs) | 3.89 to 4.56 | 54.6 |
| fast (ff, 1.26 V, -40 °C, bcs) | 3.38 to 4.62 | 57.4 |
| typical, -40 °C | 3.38 to 4.58 | 56.5 |
| slow, -40 °C (ss, 1.14 V, wcs) | 3.50 to 4.46 | 52.3 |
| typical, 125 °C | 3.58 to 4.68 | 56.1 |
| fast, 125 °C (ff, 1.26 V, bcs) | 3.32 to 4.22 | 57.4 |

The clean-clone sign-off run of 8a1b615 (.ci/run, the same design) printed the same figures at all seven points to the digits above. The loop bench at slow gives 3.83 MHz for the settling run's own bandwidth (`signoff sim signoff/sarfwd.toml loop --corner slow -j 2 --out /work/runs/fin_loop_slow`). The sign-off figures of the final commit are in the README.

## A loop gain set by the logic

What is left of the spread is Kvco's. Over the seven points the bandwidth spans 3.32 to 4.68 MHz, a ratio of 1.41. Within one point the covering codes, the window and the reference duty spread it by up to 1.36 (fast), most of it because Kvco goes about as the cube of the frequency over the bank, and within one code the window and the duty spread it by up to 1.18 (fast, code 12). A calibration after the band search, as the plan sketches it (counts at two hold presets, a trim of at least 4 bits on the pump), would take out the spread between corners, temperatures, passives and codes, and leave the window's 1.18 times its own resolution and trim step, about 1.25 in all. That is the room it would add: the crossings of passives against transistors and mismatch would fall inside it, and R1 could be chosen for noise and phase margin rather than for centring.

It would cost lock time and would not follow temperature by itself. The cold start locks in 6.1 to 6.4 µs at the three corners against 10 µs. Counts over 1024 reference cycles at VL and VH (8.4 µs, 1.3 to 2.5%) do not fit beside that, and windows of 384 cycles (3.3 µs, 3.4 to 6.5%) leave under 0.5 µs. After lock, drift tracking would have to carry the trim with every bank step, since Kvco moves with temperature at a fixed code (code 10 at VL at typical: 149.9, 146.9 and 141.7 MHz/V at -40, 27 and 125 °C in the runs above), although the pump's current now moves the other way by about 7%. We did not build it, because every point now lies inside the limits with 10% or more to spare at the low end and 15% at the high end.

The model bench reads Kvco from transients that end before the top gate bias settles, about 8% low at typical and most of it at VH, so the loop's own bandwidth lies up to that much above these figures (doc/notes/vco-gate-bias-settling.md). The largest figure, 4.68 MHz, would stay below 5.5 MHz. The gate buses now hold still within the bench's wait, so the model bench reads the settled Kvco, and the figures of this table are superseded by those in doc/notes/loop-c2-hold-load.md.
