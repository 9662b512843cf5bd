# Bank steps short at the low bits

## What failed

With 10 fF of cap_cmim per LSB, binary-weighted switches and 50 kOhm rppd resistors parking the off switch nodes at VDD/2, the full sweep gave an overlap of only 18%. The steps at the carries were far from one LSB (at 6 GHz, code 15 to 16 stepped 64 MHz against 22 MHz for code 14 to 15).

## Cause

Single-bit codes at vmid gave an effective capacitance of 6.9 fF per LSB for bit 0 and 8.1 fF per LSB for bit 4. Each rppd park resistor (96 um by 0.5 um) carries about 4.6 fF of substrate capacitance at each end, and the same size on every bit makes it a large share of the low bits' off capacitance, which sits in series with their capacitors.

## Fix

- The off nodes are parked through PMOS devices of 0.3 um by 0.5 um from one shared VDD/2 divider, and two 0.3 um NMOS devices hold them at 0 V while the bit is on. This took the off capacitance down to the switch's own.
- The low bits still came out short because the switch's end diffusions add about 2 fF to every bit whatever its width. Each capacitor is therefore sized on its own (11.3, 21.2, 41.1 and 80.6 fF for bits 0 to 3, 160 fF for bit 4), fitted to the single-bit runs.
- Single-bit codes now give 8.07, 8.02, 8.01, 8.03 and 8.12 fF per LSB, so the carry from 15 to 16 is within 0.1 LSB of a single step.
