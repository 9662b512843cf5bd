# Hold switch settling

## What failed

With a 2 um NMOS and 4 um PMOS sampling switch, a 0.1 V step from an ideal source reached the 0.5 pF hold capacitor only about 30% per 0.54 ns pulse. The loop model assumes that C_hold and C2 share charge almost completely in every sample, which is what puts the charge-sharing pole near 55 MHz.

## Cause

At vmid neither device of the transmission gate has much overdrive, and the gate's resistance was about 3 kOhm. With C_hold in series with C2 (0.375 pF) that gives a time constant of about 1.1 ns, twice the pulse.

## Fix

- Switch of 12 um NMOS and 24 um PMOS, about 350 Ohm at vmid, with half-size dummies (6 um and 12 um) on each side.
- Pulse widened to about 0.6 ns by a third delay cell (dlygate4sd1), and the pulse drivers raised to nand2_2 and inv_4 for the larger gates.

With the real filter (C2 and R1 to C1), a 0.1 V difference between in and out now closes to about 12 mV in the first sample, and the pulse opens 0.26 ns after the falling edge of ref.
