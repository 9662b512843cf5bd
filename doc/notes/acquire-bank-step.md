# Bank step on the acquisition transient

## What failed

Drift tracking acts from ACQUIRE on, so that a search that ends outside the window is stepped back into it. At the entry to ACQUIRE, though, fb has run free since START, and the PFD sees a phase error anywhere within a reference period. The first cycles drive the pump for most of a period, the sample-and-hold passes the filter's proportional step on to vtune, and C1 swings far below its lock point before the phase is pulled in.

In the model at typical, C1 fell to between 0.26 and 0.36 V in three of the eight acquisitions of the logic and drift benches, below VL (0.394 V) for more than 32 cycles. Tracking then stepped the bank up by one, though the code's own lock point lay inside the window:

| Run | Code at ACQUIRE | Lock vtune of that code | Least C1 | Step |
|---|---|---|---|---|
| logic, band override at 27 C | 14 | 0.527 V | 0.315 V | 14 to 15 |
| logic, target half a count above 256 at code 16 | 16 | 0.528 V | 0.364 V | 16 to 17 |
| drift, band override at 125 C | 13 | 0.439 V | 0.258 V | 13 to 14 |

The loop still locked, one code off and inside the window. The drift bench, however, starts from the code whose lock vtune lies just above VL at 125 C, so that cooling must force a step. After the spurious step the loop sat at code 14 with vtune at 0.63 V, cooling to -40 °C moved it to 0.52 V only, and the ramp took no bank step (band_steps = 0), so the bench failed.

## Fix

The tracker now loads its hold-off of 256 cycles whenever it is inactive, so tracking starts 256 cycles into ACQUIRE, once the phase has been pulled in, as it does after a step. A search that ends outside the window is still stepped in ACQUIRE, 1 µs later than before.

With the fix none of the eight acquisitions steps the bank. The drift bench holds code 13 at 125 C (vtune 0.436 V) and takes one step over the ramp, and the logic bench passes every case.
