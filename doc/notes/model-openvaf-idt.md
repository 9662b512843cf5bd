# Oscillator model: idt loses its initial condition

## What failed

The first cut of model/vco.va wrote the divided phase as `idt(fdiv, phase0)`. The operating point showed phase0, but the transient restarted the integral from zero, so every fb edge came a fraction phase0 of a period late. With no initial condition at all, the operating point put about 1e4 on the phase node instead.

## Cause

OpenVAF applies the initial condition of `idt` to the DC solution only. It does not carry it into the transient's first step.

## Fix

We integrate from zero with `idt(fdiv, 0)` and add phase0 outside the integral. A 10 ns check with a step of the frequency input at 5 ns now gives the expected phase at 5 ns and at 10 ns, and test_loop_model.py runs the compiled model and checks the fb frequency of a code and tuning voltage away from the fitted point.
