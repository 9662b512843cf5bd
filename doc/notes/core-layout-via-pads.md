# Via stack pads below the minimum metal area

## What failed

The first DRC run of the drawn core reported 131 minimum-area errors (M1.d to M4.d). Every via stack that passes through a metal without a wire on it leaves the kit's own pad there, 0.29 by 0.20 um, which is 0.058 um² against the 0.144 um² that Metal2 to Metal5 need. The 0.3 um fingers of the bank's ground and park devices had the same fault on Metal1, where the drain stripe and its via pad cover less than 0.09 um².

## Fix

The script now draws a 0.4 um square on every inner metal of a stack, and widens the drain stripe of a finger under 0.5 um to 0.36 um over its whole length.

The larger squares then came within 0.21 um of the ground devices' drain straps (M2.b), so the vss line of the bank was moved 0.18 um outwards, to 10.3 um from the centre line.
