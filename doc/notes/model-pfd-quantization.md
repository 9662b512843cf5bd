# Behavioural PFD: static error from event timing

## What failed

The all-behavioural loop locked from a 300 ps start (fb late) and settled to within 20 ps in 456 ns, but it held a static error of about -3 ps that wandered by about 0.7 ps over a microsecond. The behavioural pump has no mismatch, so the loop should hold no static error at all.

## Cause

The PFD is built of XSPICE flip-flops behind an adc_bridge. The bridge reports a crossing at the first analog time point past the threshold, not at the interpolated crossing. When the ref and fb crossings fall within one time step, both flops switch at the same instant and the up and dn pulses come out equal (432 ps each in lock), so the loop cannot see offsets below a time step. Cutting the largest step from 20 ps to 5 ps left the error at -3.7 ps, because steps near the edges are already set by the truncation error.

## Fix

None for now. The error is a few ps against the 150 ps limit, and it is small beside the 20% agreement figure (60 ps of a 300 ps step). The transistor PFD has no such quantization. If the model's static error ever matters, the flops should be replaced by continuous latches (tanh gates with RC delays), whose crossings the time step control resolves.
