# The oscillator's transients end before the top gate bias settles

## What was seen

`make crossings` on the design of commit 7512e5d stopped the model bench at ff, 1.14 V, 125 °C with bcs passives: the bank fit missed code 16 at VH (0.760 V) by 4.30 MHz against its 3 MHz limit. The lock code there is 17, and its seven-point runs gave a swing from VL to VH of 52.8 MHz, while the survey gave code 16 only 48.9 MHz and code 8 54.2 MHz. The swing should fall smoothly with the code, so one of the two runs read the curve wrongly.

## Cause

The bench's transient starts from the DC operating point, waits 2.5 ns for its first point and 1.5 ns after each later step of vtune. Since the merge of the gate-bias generators (doc/notes/vco-kvco-cold.md), vg2 reaches the core through 30 kOhm into the core's 0.49 pF hold capacitor, behind an amplifier loop of a few microamperes, and vg0 and vg1 have 26 and 34 kOhm of source resistance. Two things push the gates away from their bias:

- When the tank starts at VL, vg2 rises by 36 to 50 mV within 2 ns (ff, 1.14 V, 125 °C, code 16: 1.042 V at the operating point, 1.092 V at 2 ns) and returns over 20 to 30 ns.
- A step of vtune couples through the varactors onto the gates: 0.38 V of vtune moves vg2 by +33 mV, vg1 by +13 mV and vg0 by +10 mV, which relax with the same time constants.

vg2's sensitivity is about -110 MHz/V, so the top of the window reads low until it settles.

Hand runs of the model bench's vco transient deck (code 16 at that crossing, code 13 at typical with a typical header written by hand), extracted core, in /work/runs/gate_settle. The bench's reading is the deck as the bench runs it; the settled figure comes from runs held at one vtune for 30 to 150 ns.

| Point | VL as read / settled (GHz) | VH as read / settled (GHz) | Swing VL to VH as read / settled (MHz) |
|---|---|---|---|
| typical, code 13 | 5.97268 / 5.97236 | 6.03045 / 6.03489 | 57.8 / 62.5 |
| ff, 1.14 V, 125 °C, bcs, code 16 | 5.99926 / 6.00023 | 6.04869 / 6.05798 | 49.4 / 57.8 |

So Kvco over the window reads about 8% low at typical and about 14% low at that crossing, most of it at VH. The lock code's seven-point runs step by 0.05 to 0.1 V and read less of it than the survey's 0.19 V steps, so the two disagree by more than the fit's limit at that crossing. At ss, 1.14 V and -40 °C (code 16, VH) vg2 held within 1 mV of its bias from 2 ns on, and the frequency moved by 2 MHz over 150 ns with the tank's amplitude (0.607 to 0.572 V).

Before the merge the note on probe settling (doc/notes/vco-probe-settling.md) saw the same drift at typical, about 3 MHz at VH of code 19, with the taps' 15 kOhm.

## What it does to the figures

The loop moves vtune slowly against these time constants, so it sees the settled curve. The model bench's Kvco, and so its bandwidth, therefore reads low where VH sets it: by up to about 8% at typical and about 14% at ff, 1.14 V and 125 °C. The largest bandwidth that the model bench prints over the seven points is 4.68 MHz (typical, 125 °C), which stays below 5.5 MHz at +15%, and the least figures would rise. The rows of the vco bench read the top of the window low, which leaves range_high and band_overlap pessimistic. Above about 10 MHz the gates follow vtune in part, so the oscillator's small-signal gain also falls near the loop's bandwidth; the loop bench's settling run takes its oscillator from the same fits and cannot show it.

## Attempt

In a scratch copy of the bias block every gate-bias generator ran at four times its current: vg2's source, diode and sink four times wider, its filter 5 kOhm, and vg0 and vg1 from eight reference units into a quarter of the resistance. The start-up rise of vg2 stayed (1.078 V at 3 ns against 1.040 V settled at ff, 1.14 V, 125 °C) and returned over about 15 ns. At the end of the bench's run VH still read 3.9 MHz low at typical (4.4 before) and 5.2 MHz low at the crossing (9.3 before). Not taken.

## Open

The fix needs a gate network that settles within the bench's wait, or a bench that waits for it. Waiting 20 ns or more at each point would triple the vco transients, which are most of the model bench's CPU time, so it does not fit CI's budget as it stands. The first is a design task for the gate-bias generators: a source that can sink the start-up charge fast, and less coupling from vtune onto the gates. The row vco_gate_bias_settling in signoff/pending carries it, with the bandwidth at the crossing from a scratch copy whose fit limit was raised to 6 MHz: 3.053 to 4.326 MHz, phase margin at least 57.2° (/work/runs/x_ffhot, with the settings of benches/crossings.py).
