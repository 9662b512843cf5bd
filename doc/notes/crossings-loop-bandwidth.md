# Loop bandwidth at the crossings

## What failed

`make crossings` ran the model, pump and vco benches once at the four crossings that the specification's ranges allow (doc/crossings.md, hand runs of the schematic in build/crossings). Every bench ran to the end and every block worked, but the model bench's bandwidth left 3.0 to 5.5 MHz at all four.

| Crossing | Kvco over the covering bands (MHz/V) | Bandwidth (MHz) | Least phase margin (deg) |
|---|---|---|---|
| ss, 1.14 V, -40 °C, wcs passives | 132 to 214 | 2.75 to 4.95 | 54.4 |
| ff, 1.14 V, 125 °C, bcs passives | 135 to 196 | 2.96 to 4.51 | 55.8 |
| ss, 1.14 V, 125 °C, bcs passives | 130 to 184 | 2.70 to 4.00 | 54.7 |
| ff, 1.26 V, -40 °C, wcs passives | 174 to 220 | 4.44 to 5.89 | 57.8 |

At the three signed-off corners the same bench gives 3.37 to 4.97 MHz.

## Cause

Kvco follows the tank amplitude, which follows the tail current. The tail's reference is a diode's Vgs across rppd, and it was balanced for the signed-off corners, where process and passives move together. At ss the Vgs rises and at wcs the resistor rises, so the two cancel. With the passives against the transistors they add instead. With ss and bcs passives the tail runs high and Kvco low, and with ff and wcs passives the tail runs low and Kvco high. The pump's Icp·R1 moves only with VDD, so nothing in the loop takes up the Kvco spread, which reaches 130 to 220 MHz/V (1.69) against a bandwidth window of 1.83.

## Fix

Not done in this release, because it changes the oscillator's bias architecture and every oscillator row. The candidates are an amplitude loop (a peak detector on the tank compared with a fraction of VDD, setting the tail), which makes the amplitude and so Kvco independent of the resistor, or a pump current that rises where Kvco falls. The case is listed in signoff/pending, and the rows stay met at the three signed-off corners.
