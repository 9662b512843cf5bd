# obuf swing at the slow corner

## What failed

The first cut of obuf (first stage 0.8 mA into 0.5 kOhm with a 6 um pair, second stage 3 mA into 180 Ohm, input common mode at 0.7 VDD) gave 0.32 V differential amplitude at 6.15 GHz into 100 fF per side at typical. At the slow corner (ss, 1.14 V, 125 °C) with ib at 86 uA it gave 0.24 V against the 300 mV that the output row needs. The bias block delivers 84.5 uA there.

## Cause

- The first tail had only 0.11 V across it at the slow corner, so the first stage lost current and could not steer the second pair fully.
- The 6 um first pair needed about ±0.3 V at its gates to switch, and the 96 fF coupling capacitor gave away part of the tank's swing.
- The 180 Ohm load put the output pole at 7 GHz but gave little fundamental per mA. With a fixed current, a larger load gives more amplitude at 6.15 GHz until the pole sets the limit at 1/(2πfC).

## Fix

- The input common mode is now 0.78 VDD.
- The first stage runs at 1.0 mA into 0.5 kOhm with a 12 um pair behind 150 fF coupling capacitors. The input is 18 fF per side.
- The second stage's load is 0.3 kOhm with a 2.7 mA tail.

Hand runs of the schematic, driven by 0.3 V per side through 100 Ohm:

| Corner | ib | Amplitude |
|---|---|---|
| typical | 100 uA | 0.52 V |
| slow | 84.5 uA | 0.41 V |
| slow with a 0.5 V differential tank | 84.5 uA | 0.38 V |
| slow and cold | 87 uA | 0.45 V |
| fast and hot, 1.14 V | 103.5 uA | 0.47 V |
| fast | 118 uA | 0.62 V |

The buffer takes 4.6 mW at typical.
