# Substrate taps of the drawn core

## What failed

With the substrate ring alone, DRC reported 25 LU.b errors (N+ diffusion more than 20 um from a substrate tap) on the bank switches, the varactors and the pair, and 6 LU.a errors (P+ diffusion more than 20 um from a well tap) on the park devices of bits 0 to 2. The ring sits 60 um from the centre line, and each park well had one tap at its top.

## Fix

We added substrate tap strips on vss where the devices are:

- one 0.6 um strip below every bank row, joined to the vss lines at 10.3 um from the centre,
- one vertical strip at 36 um each side, between the varactors and their bias resistors, tied to the vss line along the bottom,
- one strip between the tail mirror and the pair.

Each park well now also has a well tap at its foot, joined to the one at its top by a Metal1 line inside the well.
