# Settling loop: swapping blocks to transistors

We closed the loop on behavioural blocks first (model/blocks_behav.spice around model/vco.va) and then swapped one block at a time to its transistor netlist in spice/. The oscillator kept its target values for these runs (6.0 GHz at 0.6 V on code 16, 190 MHz/V, 0.4 ns divider delay). Each run started with fb about 300 ps late at the PFD and the filter, C1 and hold node at 0.6 V, at the typical corner by hand (`python3 model/loop_behav.py --transistor BLOCK`). These runs had no varactor load on vtune and ran at ngspice's default truncation tolerance (loop-time-step.md), and loop_behav.py has since gained both.

## Outcome

| On transistors | Run | Start (ps) | Overshoot | Settled to 20 ps | Residual (ps) | Ripple (ps) |
|---|---|---|---|---|---|---|
| none | 2.0 us, 20 ps steps | 315 | 16.7% | 456 ns | 3.1 | 0.01 |
| refbuf | 2.0 us, 20 ps steps | 278 | 17.3% | 452 ns | 1.3 | 0.04 |
| pfd | 2.0 us, 20 ps steps | 315 | 13.8% | 428 ns | 3.7 | 0.01 |
| cp | 2.0 us, 20 ps steps | 316 | 18.4% | 484 ns | 3.1 | 0.10 |
| lpf | 1.5 us, 50 ps steps | 316 | 18.6% | 488 ns | 0.8 | 0.15 |
| sh | 1.5 us, 50 ps steps | 315 | 17.3% | 440 ns | 0.3 | 0.19 |
| bias | 1.5 us, 50 ps steps | 315 | 18.1% | 496 ns | 0.8 | 0.16 |
| window | 1.5 us, 50 ps steps | 316 | 17.8% | 492 ns | 1.0 | 0.42 |
| all seven | 1.5 us, 50 ps steps | 268 | 20.5% | 516 ns | 2.8 | 0.57 |

Every swap locked on the first try, so no block needed a change for the loop's sake. The start differs from 300 ps because these hand runs guess the refbuf delay, and model/loop_bench.py measures it with a short run first.

## What failed on the way

- A run with the transistor sample-and-hold stopped with "unknown subckt: sh". It had been started at the same moment as the bias run, and both hand runs rewrote build/hand/loop_behav/cells.spice while the other read it. Each hand run now has a folder of its own (build/hand/loop_behav/NAME).
- The analysis of the bias run stopped with "time is not strictly increasing". ngspice had taken two time points 0.04 fs apart, and wrdata prints ten digits, so the two rows carry the same time. We drop a row whose time repeats the one before it, and still refuse data whose time runs backwards.
- The PFD alone costs about 3 ms of CPU a time point, and the 20 ps step limit gave 125,000 points in 2 us (6.4 minutes). Between edges nothing moves but the oscillator's phase, which the model integrates exactly, so we raised the limit to 50 ps. On the behavioural loop an 80 ps limit moved the settling time from 456 to 492 ns, which we put down to the PFD quantization of model-pfd-quantization.md acting on the slow tail, because the residual stayed within 3 ps.
