# Loop bandwidth on the extracted oscillator

## What failed

With the core extracted, the model bench at slow gave a least closed-loop bandwidth of 2.96 MHz (code 14 at its lowest Kvco and 60% duty), below the 3.0 MHz limit. Typical gave 3.22 to 4.50 MHz and fast 3.25 to 4.53 MHz.

## Cause

The extracted varactors carry pre_layout=0 and lose about a fifth of their capacitance swing, so Kvco fell by about a tenth at every corner (doc/notes/core-extraction-shift.md). The pump current had been centred on the schematic's Kvco.

## Fix

The pump's main source and sink arrays went from 62 to 70 fingers, so the untrimmed current (trim1 alone) is 410 uA instead of 370 uA, and the trim steps stay at 30 and 60 uA. Hand runs of the model bench on the extracted core then gave 3.28 to 4.79 MHz at slow and 3.56 to 5.07 MHz at fast, with at least 57.4 degrees of phase margin.
