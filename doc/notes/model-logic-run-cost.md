# Logic runs: cost of controlled sources and breakpoints

## What failed

The first closed-loop deck with the logic cost 8 s of CPU a simulated microsecond, so a 200 µs temperature ramp would have taken about 27 CPU minutes. It took about 100 time points and 350 Newton iterations a reference cycle, at 50 µs an iteration.

## Cause

Three things added up.

- ngspice evaluates a B source through expression trees for the value and every derivative. The pump of the loop bench, with tanh thresholds on up, dn, trim and en, cost about 17 µs an evaluation on its own, and the bias block added eleven more B sources.
- The RC edges of refbuf_behav and of fb decay exponentially, and the truncation error control took about 20 steps to follow each edge.
- After every breakpoint ngspice restarts with a tenth of the gap to the next breakpoint and at most doubles each step, so the two ends of a short bridge ramp cost about ten points.

## Fix

The logic runs use their own blocks in blocks_behav.spice, and the loop bench keeps the blocks it had.

- bias_gated is a resistor string with transconductances on en.
- cp_lean, lpf_lean and sh_lean scale their currents linearly with controls that come from bridges and are 0 or VDD. The pump keeps its tanh compliance, because diode clamps in its place stopped the slow corner's run at its first time point with C1 at 0 V.
- refbuf_lean is a bridge with a fixed delay.
- The oscillator bounds its step with $bound_step to end at most 5 ps past the next fb edge, so fb needs no RC.
- `.options minbreak=6p` merges the two ends of refbuf's 5 ps ramp.

A run now takes about 50 points and 150 iterations a reference cycle in lock. A 12.5 µs cold start costs about 0.5 CPU minutes and a 200 µs run about 9. The static phase error in lock is -4 ps with 0.9 ps of spread. A larger minbreak saves more points but not much time: 20 ps ran 18% faster with 6 ps of spread, and 100 ps put 120 ps of static error on the loop, because the bridges then see edges a step late.

## Open point

A 200 µs run is still about three times what a long logic run should cost. An iteration costs about 30 µs, most of it in the bridges and the remaining B sources. Taking the bus and the trace-only outputs off the bridges saved 3%, and restricting the saved vectors nothing. A further cut needs fewer bridged blocks in the loop itself, for example the sampling pulse from a source locked to the reference.
