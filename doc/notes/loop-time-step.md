# Settling run: plateau from time-step control

## What failed

The first settling run at typical (transistor refbuf, PFD, pump, filter, sample-and-hold, bias and window around the fitted oscillator) locked, but after the undershoot the phase error sat at -30 ps for about 200 ns before it moved on to zero. It settled to within 20 ps only after 568 ns and showed 3.1 ps of ripple in a pattern that repeated every 16 reference cycles. The behavioural loop with the same fitted oscillator showed neither and settled in 340 ns.

## Cause

We held the pump output at 0.58 V, drove fb from a bench source at fixed offsets and integrated the pump's charge over one reference cycle. With ngspice's default truncation tolerance and a 20 ps step limit the charge went from -19.2 fC at -40 ps to -17.9 fC at -35 ps and back to -18.9 fC at -30 ps, so the detector had almost no gain over a 10 ps band. With trtol=1 and a 2 ps step limit the same points fell on a straight line of about 276 uA (1.38 fC each 5 ps). Steps near the PFD and pump edges were about 18 ps long, so an edge was placed only to within a step, and the loop rested where the bumps cancelled its error. The refbuf output crossing moved by 1.4 ps between cycles for the same reason, which the ripple picked up.

## Fix

The loop deck now sets trtol=1. A 1.2 us rerun of the same deck settled smoothly in 364 ns with 0.6 ps of ripple, at about 1.6 times the CPU time a simulated microsecond. The settling run was cut from 2.0 to 1.2 us to pay for it, because the offsets are flat well before then and the bench still checks that the last 20 cycles drift by less than 2 ps.
