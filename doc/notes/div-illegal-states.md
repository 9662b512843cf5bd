# div6 stays in its illegal states

## What failed

div6 is a Johnson ring of three TSPC flip-flops. With the stage outputs count1, count2 and count3 it steps through six legal states, and rst holds it in 111. The other two states, 010 and 101, step into each other, so a ring upset into either of them divides by 2 and gives fb at 750 MHz. Only div_en leaves that loop.

We ran the ring alone behind cml2cmos at 1.5 GHz at typical, with rst low and the count and inverse nodes started in each illegal state. It divided by 2 for the whole 31 clocks from both states.

## Cause

The first stage took count1' = !count3. That is the plain Johnson ring, which has no path from the two-state loop into the six-state loop.

## Fix

The first stage now takes count1' = !count3 & (count1 | !count2). In the six legal states it gives the same next state as !count3, so the legal loop and the reset state are unchanged. 010 goes to 001 and 101 goes to 010 and then 001.

| From | Next states | Clocks until every fb period is 6 clocks |
|---|---|---|
| 010 | 001, 000, 100, 110, 111 | 5 |
| 101 | 010, 001, 000, 100, 110, 111 | 6 |

The term is built into the input of the first TSPC stage as a complex gate on feedback (= !count3), count1 and inverse2 (= !count2). The pull-down is feedback in series with count1 and inverse2 in parallel. The pull-up is feedback in parallel with count1 and inverse2 in series, all above the clocked PMOS. The three-high PMOS path is sized to drive as the two-high input of stages 2 and 3.

- benches/divchain.py `illegal_start` runs both states and gives the clocks in the table at typical, slow and fast. The old ring fails it.
- At the slow corner the ring still divides by 6 at 2.75 GHz on a clock from kit inverters, and fails at 3.0 GHz. The old ring divided at 3.0 GHz. The loss comes from the larger load on count1, inverse2 and feedback, and leaves 1.8 times the 1.5 GHz clock.

## Starting a run in an illegal state

A run that forces the ring's nodes with `.ic` must also start its clock at a rail. cml2cmos starts balanced, so its output sat at mid-rail for about 100 ps, and that was enough to flip count2 before the first clock edge. The bench therefore forces the converter's nodes with the clock low and a 50 mV offset on its input gates, and checks that the forced state is still there at the first clock edge.

The converter's first cycles can also give a runt pulse (seen at the slow corner with a 2.25 GHz input), which upsets the ring without counting as a clock edge. The bench refuses a clock whose rising edges do not all pass 25%, 50% and 75% of VDD. At 1.5 GHz the clock is clean at all three corners.
