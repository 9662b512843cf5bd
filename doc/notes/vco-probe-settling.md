# Probe runs read the top of the window low

## What was seen

To save CPU time the vco bench now runs the inner covering codes at VL, vmid and VH only, and keeps the seven-point runs for the cubic at both ends of the covering bands and at the lock code. On the schematic at typical (hand runs) the least band overlap then read 102.7% against 120.1% from seven-point runs of every code, with f_low, f_high and Kvco unchanged.

## Cause

vtune steps by 0.2 V between probe points and by 0.05 to 0.1 V between the cubic's points, and both wait 1.5 ns before measuring. The varactor gates' bias taps sit behind their 0.49 pF hold capacitors, so the tank keeps drifting upwards for several nanoseconds after a step. On code 19 at typical, VH read 5890.0 MHz after 1.5 ns, 5891.8 after 3 ns and 5892.7 after 5 ns, and 5893.0 MHz at the end of a run in 0.05 to 0.1 V steps. The overlap is a difference of neighbouring bands' edges, so an error of about 1.5 MHz at VH moves it by several percent of a 31 MHz step.

## Fix

None needed for the rows. The range rows take f_low and f_high from the guide runs as before, Kvco comes from the seven-point runs, and the overlap stays far above its 30% limit. The overlap is a slightly pessimistic figure, because a probe's top point sits below the settled curve, which the loop sees at its slow rate of change.
