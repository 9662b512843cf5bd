# Charge balance in the pump bench

## Method

Each run starts the filter and hold at VL, vmid or VH and then drives ref and fb with a fixed offset. The bench reads C1·v(c1) + C2·v(in) + C_hold·v(vtune) once a cycle, 0.3 ns before each ref edge (after the sampling pulse and before the next pump pulse), and takes the change across a segment of one cycle as the net charge per cycle (two cycles until the sign-off's CPU time was cut, doc/notes/pump-balance-cycles.md). One run per point holds fb at -50 ps for a start cycle and one more, then at +50 ps for one cycle, and the offset of zero net charge is interpolated from the offsets measured at the PFD inputs. When the two do not bracket zero, the sweep is widened by 100 ps a round up to 300 ps.

The balance and spur runs load vtune with a capacitor equal to the core's small-signal capacitance at that point, measured by an .ac run of the core (tail off) at the same corner, and a diode takes ib_tail. The core in the deck cost about a third of each run's time, mostly in steps forced by its idle tank. The preset runs keep the core, since they start vtune far from its bias.

## What we found

- The charge read this way creeps from cycle to cycle (about 9% over 12 cycles at 60 ps of offset). About 0.3 pF of parasitics on in and vtune (switch junctions, dummies, varactors) is not in the weights, and the voltage across R1 builds up with a time constant of about 15 ns. The error is proportional to the net charge itself, so it scales the reading but hardly moves its zero. At vmid, runs of five cycles put the zero at 1.7 ps and runs of 14 cycles at 0.6 ps, so five cycles are enough.
- A maximum step of 10 ps and of 20 ps give the same charge to within 0.1 fC (0.4 ps of offset). At 40 ps the reading moves by 0.35 fC, so the bench uses 20 ps.
- A run of 57 ns cost about 45 s of CPU time with about 250 devices, so the first version of the bench (five offsets of 14 cycles at each point) needed about 13 CPU minutes. The bench took about 0.9 CPU minutes in a mismatch sample (three balance runs of 21 ns and two small-signal decks) and about 4.5 at a corner, where the Kvco fit through benches/vco.py, five spur runs of 37 ns and the three preset runs are added. Three corners and 20 samples came to about 31 CPU minutes. A sample now runs three balance runs of 13 ns and the varactor load deck alone, because the pump currents are not judged there.
- Two segments of two cycles in one run put the zero within 0.5 ps of two separate runs of four cycles (-15.4 against -15.8 ps at VL, 0.2 against 0.7 at vmid, 12.0 against 12.1 at VH, typical).
- The spur hardly moves with the reference duty (within 0.3 dB from 40 to 60% at vmid), so 40 and 60% are run at vmid only. The capacitor in place of the core moves the spur by about 0.2 dB.
- The 250 MHz tone on vtune still grows by about 10% (0.9 dB) between the second and the tenth cycle of a run at the balanced offset at VH. The spur runs are nine cycles long and the tone is taken over the last four, which reads within about 0.3 dB of the late value.
