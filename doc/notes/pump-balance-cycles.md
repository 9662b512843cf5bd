# Charge balance: one cycle at each offset

## What changed

Each charge-balance run of the pump bench held fb for two reference cycles at -50 ps and two at +50 ps, after one start cycle. The 20 mismatch samples run three such decks each, and the model, loop, logic and drift benches run one at vmid to place their duty runs. To cut the CPU time of the sign-off, every segment now lasts one cycle, so a balance run covers 3 cycles (13.3 ns) instead of 5 (21.3 ns) and costs about 35% less. The net charge of a segment is then the difference of two readings of the filter charge instead of the slope through three.

## What moved

Static phase error in ps, two cycles against one (typical and samples 1 to 3 from signoff runs, slow and fast from the balance decks run with signoff's own header and netlist):

| Run | VL | vmid | VH | Judged worst |
|---|---|---|---|---|
| typical | -18.23 / -18.38 | -3.15 / -3.68 | 7.46 / 7.06 | 18.23 / 18.38 |
| slow | -25.55 / -25.68 | -0.38 / -1.05 | 22.88 / 22.88 | 25.55 / 25.68 |
| fast | -21.45 / -21.57 | -10.16 / -10.50 | -5.17 / -5.56 | 21.45 / 21.57 |
| sample 1 | -22.23 / -22.35 | -7.39 / -7.88 | 2.22 / 1.83 | 22.23 / 22.35 |
| sample 2 | -29.35 / -29.42 | -15.65 / -16.05 | -6.42 / -6.77 | 29.35 / 29.42 |
| sample 3 | -13.75 / -13.91 | 1.26 / 0.71 | 12.45 / 12.07 | 13.75 / 13.91 |

Every point moves the same way, by 0.07 to 0.67 ps. The filter charge read before each reference edge still changes by up to 0.5 fC from one cycle to the next after the start, and a one-cycle segment reads the balance earlier in that drift. The judged figure, the worst of the three points, moves by at most 0.16 ps, about 0.1% of the 150 ps limit and well inside the 0.9 ps ripple of the settled loop.

The balance offset at vmid that places the duty runs moves from 5.97 to 5.44 ps at typical. With it the PFD overlap of the fits goes from 0.4712 to 0.4706 ns and the sampling pulse's width from 0.5964 to 0.5973 ns.

## Kept

The varactor load on vtune stays in every sample. Without it the static error moves by -0.37 to -0.59 ps, and with twice the load by +0.27 to +0.57 ps. Running the three balance decks of a sample in one ngspice process with alterparam and reset saved nothing, because reset parses the deck and solves the start point again.
