# Starting phase error of the cycles bench

The cycles bench places the first reference edge 50 ps ahead of an fb edge found with the pump held off. When this was written a separate probe run found that edge, so the ten-cycle run depended on the probe run and the main run reaching the same fb timing. The probe is now the first part of the ten-cycle run itself (doc/notes/cycles-probe-run.md), and a trimmed run places against its own fb edges.

## What failed

In a hand run (`python3 benches/cycles.py`) the main run started with 151.6 ps of phase error instead of 50 ps. From the first nanosecond its tank ran 49 MHz below the probe run's, and its fb edges drifted about 32 ps a cycle away from the probe's.

## Cause

A hand run includes the block files from spice/ as they stand when each ngspice run starts. The bias, pump and oscillator files changed between the probe run and the main run. We repeated the probe deck twice on a frozen copy of the blocks, with only the reference delay changed. The tank frequency was then the same to every printed digit, so the method itself holds.

## Fix

- Under signoff the netlist is a fixed copy for the whole bench, and the same run placed the start at 50.0 ps.
- The bench measures the starting phase error in the main run and exits with a one-line reason when it lies outside 25 to 100 ps. A run can no longer report a count or a correction from a start that was not placed.
- Hand runs of the whole top should wait until no block is being edited.
