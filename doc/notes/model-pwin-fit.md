# Phase window fit: a short fb low time upsets the next cycle

## What failed

The phase window is fitted from one transient that holds fb at a different offset in each reference cycle. The first row went straight from the largest late offset (1.05 ns) to the first early one (-0.3 ns). The early side then read a flag at 576 ps but none at 594 to 630 ps, so the threshold could not be bracketed.

## Cause

That step left fb low for about 0.75 ns. The block's RC delay stages (0.33 ns each) do not pass so short a low time cleanly, and the fb-side flop missed its clock in the next cycle.

## Fix

The row now holds one cycle without an fb pulse between the late and the early side, and the cycle is not read. The thresholds at typical are 0.627 ns late and 0.634 ns early, with the flag 0.35 ns after the sampling edge. A 20 ps step limit instead of 5 ps moved them by less than 2 ps and cut the fit from 1.1 to 0.4 CPU minutes.
