# Timing bench for the sampling instant

## Design

The sample-and-hold must open only after both pump pulses are over and close before the next rising reference edge starts them again, or the pump's ripple reaches the varactors. The timing bench judges that, in the loop's locked state, with the blocks that set the two instants and their real neighbours: the bias block and its loads, the reference buffer, the PFD, the pump at its untrimmed setting, the filter, the hold and the core with its tail off and the band code at zero as the hold's load. This is the pump bench's fixture, written out as the plain deck benches/decks/timing.sp.

fb runs at the reference frequency and leads ref by 10 ps at the sources, inside the static errors that the pump bench finds over the corners (about -29 to +31 ps), so up and dn both pulse in every cycle as they do in lock. C1, C2 and the hold node start at vmid. Each run covers four whole cycles between five rising ref edges, at one duty, and the bench runs 40, 50 and 60%. The deck writes ref_buf, up, dn and the hold's sample drive, and the Python reads every cycle from them.

| Parameter | Default | Set by the bench |
|---|---|---|
| vdd | 1.2 V | the corner's supply |
| duty | 0.5 | 0.4, 0.5 and 0.6 |
| offset | -10 ps | -10 ps (fb minus ref at the sources) |
| level | 0.6 V | vmid, VDD/2 |
| cycles | 4 | 4 |

## Measurement

All edges are read at VDD/2. In each cycle, from one rising ref edge to the next:

- The gap runs from the later of the last falls of up and dn to the first opening of the sampling pulse.
- The end margin runs from the last closing of the pulse to the next rising ref edge.
- A pulse already open at the cycle's ref edge counts as opening at that edge, and a pulse still open at the next edge closes where it falls after it, so both figures go negative.
- A cycle with no sampling pulse, or with one that never closes before the run ends, reads minus one period (-4 ns).
- A cycle without an up or a dn pulse stops the bench, because the loop is then not in the locked state that the rows describe. A missing column, a NaN, no ref edges or a run with the wrong number of whole cycles stop it as well.

The bench prints the least gap and the least end margin at each duty (sample_gap_ns_d40 and so on) and over every cycle and duty (sample_gap_ns and sample_end_margin_ns, which sample_after_pump and sample_before_edge read, each at least 0.2 ns). It never stops on these figures. The pump bench still prints its own means over the cycles for the loop model, and it no longer stops when they are negative.

## Results

Least figures in ns from `signoff sim signoff/sarfwd.toml timing --corner NAME`, with the extracted core, in /work/runs/timing_typical, /work/runs/timing_slow and /work/runs/timing_fast:

| Corner | Gap 40% | Gap 50% | Gap 60% | Margin 40% | Margin 50% | Margin 60% | Gap | Margin | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| typical | 1.151 | 1.552 | 1.952 | 1.481 | 1.080 | 0.679 | 1.151 | 0.679 | 0.43 |
| slow | 0.964 | 1.365 | 1.764 | 1.100 | 0.699 | 0.300 | 0.964 | 0.300 | 0.46 |
| fast | 1.279 | 1.680 | 2.079 | 1.737 | 1.338 | 0.937 | 1.279 | 0.937 | 0.65 |

The four cycles of a run agree within 1 ps, and the figures lie within 15 ps of the pump bench's means in its run of d56fac2. The gap is least at 40% duty and the end margin at 60%, because the pulse follows the falling edge. The slow corner's 0.300 ns at 60% duty is the closest figure to its limit.

## Fault

The planted fault sample_rising_edge takes the sampling pulse from the rising edge of ref (ref AND the inverted delayed copy in place of the inverted ref AND the delayed copy), so the hold opens while the pump pulses are on. Applied to a copy of the project in /work/runs/timing_fault, the timing bench ran to its end at every corner, in /work/runs/timing_fault_typical, /work/runs/timing_fault_slow and /work/runs/timing_fault_fast:

| Corner | Gap | Margin | CPU minutes |
|---|---|---|---|
| typical | -0.485 | 3.101 | 0.45 |
| slow | -0.687 | 2.732 | 0.53 |
| fast | -0.344 | 3.346 | 0.71 |

The gap is the same at every duty, because the pulse no longer follows the falling edge, so sample_after_pump catches the fault at every corner while sample_before_edge stays met.
