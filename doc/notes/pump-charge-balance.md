# Charge balance in the pump bench

## Method

Each run presets the filter and hold to VL, vmid or VH and then drives ref and fb with a fixed offset. The bench reads C1·v(c1) + C2·v(in) + C_hold·v(vtune) once a cycle, 0.3 ns before each ref edge (after the sampling pulse and before the next pump pulse), and takes the slope over the cycles after the first as the net charge per cycle. Two offsets per point (-50 and +50 ps at the sources) are run, and the offset of zero net charge is interpolated from the offsets measured at the PFD inputs. When the two do not bracket zero, the sweep is widened by 100 ps a round up to 300 ps.

## What we found

- The charge read this way creeps from cycle to cycle (about 9% over 12 cycles at 60 ps of offset). About 0.3 pF of parasitics on in and vtune (switch junctions, dummies, varactors) is not in the weights, and the voltage across R1 builds up with a time constant of about 15 ns. The error is proportional to the net charge itself, so it scales the reading but hardly moves its zero. At vmid, runs of five cycles put the zero at 1.7 ps and runs of 14 cycles at 0.6 ps, so five cycles are enough.
- A maximum step of 10 ps and of 20 ps give the same charge to within 0.1 fC (0.4 ps of offset). At 40 ps the reading moves by 0.35 fC, so the bench uses 20 ps.
- A run of 57 ns cost about 45 s of CPU time with about 250 devices, so the first version of the bench (five offsets of 14 cycles at each point) needed about 13 CPU minutes. The present bench (six balance runs of 21 ns, three spur runs of 37 ns and one operating-point deck) takes about 2.5 CPU minutes at typical without the oscillator. The Kvco fit through benches/vco.py adds oscillator transients at 3.3 ps steps, so it runs at the corners only, where the spur is judged, and the 20 mismatch samples print the static error alone.
- The 250 MHz tone on vtune still grows by about 10% (0.9 dB) between the second and the tenth cycle of a run at the balanced offset at VH. The spur runs are nine cycles long and the tone is taken over the last four, which reads within about 0.3 dB of the late value.
