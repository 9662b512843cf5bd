# Bank fit: the first tuning point sets the whole run

## What failed

The first fit of the oscillator over the bank ran the lock code in one transient from 0.15 V up to 1.05 V, so that the model would hold out to the pump's compliance. Every point of that run, up to 0.85 V, read 1 to 2 MHz below a run of the same code that started at 0.35 V, and the separable fit missed code 0 at VH by 3.1 MHz against the 3 MHz limit.

## Cause

The varactor gates are AC-coupled and biased through rppd from the bias string. The operating point of the run is taken at its first tuning voltage, and after a start 0.2 V below the window the gates had not relaxed to their bias by the end of a 28 ns run. Each point of the vco bench settles for 1.5 ns after a step of at most 0.1 V, which is enough only near the operating point.

## Fix

The lock code now runs twice, both times from VL less the bench's margin: once up to VDD - 0.15 V and once down to 0.15 V, in steps of at most 0.1 V. The fit also takes a minimax correction after the least-squares solution, because the limit applies to the worst point. The worst miss at typical is now 1.9 MHz, and 2.5 MHz at the slow corner.
