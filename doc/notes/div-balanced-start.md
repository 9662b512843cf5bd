# div2 sits balanced in a noiseless transient

## What failed

In the first run of two div2 stages on a 6.8 GHz differential sine, the clock reached the latches but the outputs stayed within 1 mV of each other for the whole 6 ns. Neither stage divided.

## Cause

The latch pair is exactly symmetric and so is the clock, so the operating point ngspice starts from is the balanced metastable state. A transient in ngspice carries no device noise, and nothing pushes the latches off that point. Silicon leaves it within picoseconds.

## Fix

- We give each divider output a side with `.ic` (about 0.3 V between qp and qn) in every bench that needs the dividers to run. benches/divchain.py and benches/cycles.py do this.
- A bench that only uses div2 as a load (the oscillator bench) sees the balanced state's input capacitance. We measured 25 fF per side while dividing, so the difference is small, but such a bench should still set the outputs if it wants the dividing load.
- The cell itself stays symmetric. We did not add an offset to make it self-starting, because that would skew the duty cycle that the quadrature outputs will need.
