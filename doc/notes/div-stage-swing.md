# div2 second stage at the slow corner

## What failed

The first cut of div2 had 0.8 kOhm loads and a tail of 0.58 mA per latch. It divided 3 to 8.5 GHz at typical, but at the slow corner (ss, 1.14 V, 125 °C, ib 86 uA) the second stage stopped dividing at both 5.2 and 6.8 GHz input. Only clock feedthrough reached its outputs.

## Cause

The first stage's output at 3.4 GHz was 0.21 V differential amplitude at the slow corner. After the coupling capacitors this is about ±0.08 V on each clock gate of the second stage, too little to steer its clock pair at a frequency far below the latch's self-oscillation.

We swept one change at a time on a chain of three div2 stages (hand runs, schematic):

| Change | Second stage at slow |
|---|---|
| clock pair 8 to 12 um | stuck |
| latch pairs 8 to 12 um | stuck |
| clock common mode 0.71 to 0.75 VDD | stuck |
| coupling capacitor 150 to 216 fF | stuck |
| tail x7 to x8 | stuck |
| load 0.8 to 1.0 kOhm | divides, 0.32 V output at 6.8 GHz input |
| load 0.8 to 1.2 kOhm | divides, 0.38 V output at 6.8 GHz input |

## Fix

We took 1.2 kOhm loads. The swing is larger, and the latch's self-oscillation moves down towards the second stage's input, which is what the second stage needed. The first stage still divides, because the tank drives it hard.
