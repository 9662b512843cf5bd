# CI run cost

Almost all of the CI's CPU time goes to ngspice, and most of that to transistor transients of the oscillator, the pump and the whole loop, and to the behavioural settling run and the drift ramp. We made two cuts that leave every deck's circuit, stimulus, time step and tolerance as they were. Every bench, corner, temperature end, sample and fault's copy still simulates its own decks, and no printed figure moved.

## Saved vectors

A transient in a `.control` block keeps every node voltage and branch current at every time point unless the deck gives a `save` list. The transistor decks now save only the vectors they write or measure:

- the vco, pump, preset, divider-chain, div6, phase-window and window decks and both cycles runs, through `simrun.save_line`, which takes the vectors from the written and measured expressions
- the hold-share, noise_isf and noise_edges decks and the settling deck, through a save line of their own

The data files that a deck writes are identical byte for byte before and after (checksums of the decks in the table below). The saving depends on how much of the circuit the deck holds. The cycles run, which holds the whole PLL on transistors, gains most. We ran each deck alternately before and after on one core, with another developer's runs on the other cores:

| Deck | Runs each | CPU s before | CPU s after | Change |
|---|---|---|---|---|
| cycles (ten cycles, typical) | 1 | 191.8 | 160.8 | -16% |
| vco_tran_c16 with stress (vco bench, typical) | 6 | 12.69 | 12.04 | -5% |
| vco_tran_c13 (model bench, typical) | 7 | 8.16 | 7.79 | -4.5% |
| gain_vmid, 20 ps (model bench, typical) | 5 | 14.60 | 14.53 | -0.5% |

Note that the same deck run twice in a row on this machine differs by up to 20% in CPU time while the other cores are busy, so only the cycles run's saving stands clear of the spread. A pair of single runs of the gain deck gave -11%, and five pairs gave -0.5%.

## Pump fit at one tuning voltage

The loop, logic, drift and noise benches read the pump fit at one tuning voltage (the settling run's start or the lock point), where `fits.at_vtune` interpolates between the two neighbouring levels only. `pump.loop_fits` now takes that voltage and runs the hold-share deck at those two of its five levels and the gain runs at two of VL, vmid and VH. The drift bench's own gain runs at -40 and 125 °C do the same. A fit at one voltage thus runs three hold-share decks and one gain run fewer, about 30 CPU s, and the drift bench also leaves out two gain runs.

`at_vtune` reads a figure given at the two neighbours alone to exactly the value of the whole set, because `np.interp` uses only those two points, and it still fails on any other set of levels with one missing. The model bench and the pump fault's copies of it keep every level, because their loop cases span the window, and the pump bench keeps its own gain runs at all three points.

## CPU minutes by bench

Each figure is the bench's own cpu_minutes. The runs were made with `signoff sim` and one run a core, before on commit 4dae879 and after on commit 6f54801, with up to four of our runs and four of the other developer's at a time.

| Bench | Before, typical / slow / fast | After, typical / slow / fast | Before in all | After in all |
|---|---|---|---|---|
| vco | 2.89 / 2.69 / 3.04 | 2.85 / 2.52 / 2.92 | 8.62 | 8.29 |
| model | 4.06 / 3.78 / 3.90 | 3.63 / 3.79 / 4.16 | 11.74 | 11.58 |
| model at the temperature ends (typical -40 / typical 125 / slow -40 / fast 125 °C) | 3.63 / 3.01 / 3.28 / 3.32 | 3.32 / 3.27 / 3.54 / 3.17 | 13.24 | 13.30 |
| pump | 3.93 / 3.43 / 3.40 | 3.87 / 3.44 / 3.84 | 10.75 | 11.15 |
| pump samples (20 at typical) | | | 6.05 | 5.92 |
| loop | 7.42 / 7.18 / 7.68 | 6.93 / 6.58 / 6.98 | 22.27 | 20.49 |
| cycles | 3.57 / 3.04 / 3.11 | 3.06 / 2.86 / 3.05 | 9.72 | 8.97 |
| noise (slow only) | 5.36 | 4.88 | 5.36 | 4.88 |
| logic (typical only) | 5.20 | 4.58 | 5.20 | 4.58 |
| drift (typical only) | 9.98 | 9.16 | 9.98 | 9.16 |
| core (signoff/vco_core.toml) | 0.23 / 0.24 / 0.25 | 0.19 / 0.19 / 0.21 | 0.72 | 0.59 |
| sum | | | 103.6 | 98.9 |

The benches that leave out runs (loop, logic, drift, noise) fell by 8 to 12%, cycles by 8% and the core bench, whose extracted core has the most nodes, by 18%. The model and pump benches moved by less than the spread between runs. Scaled to the ledger of the clean-clone run of d6b6235, with each fault's copy taken as its bench, the CI would take about 6 CPU minutes less, or 4%, which falls well short of the 15% that the budget asks for.

## Figures

No printed figure moved. Every `name = value` line of every run in the table above, 5,613 lines in all with each mismatch sample's, is the same to its last printed digit before and after.

## Where the time remains

The largest runs are those whose length or step the figures need:

| Run | CPU s a run | Runs in one CI |
|---|---|---|
| loop bench's settling run, 0.9 µs | 280 to 290 | 3 |
| drift ramp, 200 µs | 267 | 1 |
| cycles bench's ten cycles | 160 to 180 | 3 |
| pump bench's gain runs, 10 ps step, 22 cycles | 37 to 45 | 9 |
| gain runs of the model's pump fit, 20 ps step | 14 to 18 | 3 in each of the model bench's 10 runs |

The settling run cannot stop earlier, because its residual and ripple move until its end (benches/loop_bench.py), and the other runs end within a fraction of a cycle after their last measurement. The CPU time of a deck also grows with the number of runs side by side: the comment in .ci/run gives 20.1 CPU s for one vco transient alone, 21.8 with four at once and 25.2 with eight, so running four sign-off runs at a time instead of six would save several percent at the cost of wall time.
