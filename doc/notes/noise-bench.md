# Noise bench and jitter budget

The noise bench (benches/noise.py) estimates the PLL's random jitter at the slow corner, where the specification binds it, from 100 kHz to 100 MHz with the reference's own noise left out. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated impulse sensitivities and from .noise at frozen bias points, never a measured jitter. model/budget.py combines the sources through the sampled loop of model/loop.py: the oscillator's noise through 1/(1+L), and the in-band sources, referred to the PFD input as timing, through L/(1+L) as output time. The bench simulates its own decks every run and shares nothing with the other benches.

## Oscillator

The oscillator runs at the lock code and vtune for 6.0 GHz, found by the vco bench's lock_band at the corner, which also gives Kvco there from its cubic. The core is the drawn core's extraction, with the coil, the route, the output buffer and both dividers as in the vco bench.

- Impulse sensitivity. One transient at 200 steps a cycle (benches/decks/noise_isf.sp) puts 24 kicks of 4 fC into tp, six and a twenty-fourth cycles apart, so they walk once round the cycle. A kick is about 2% of the tank's charge swing. The phase step of each kick is the offset between the lines through the zero crossings of tp - tn before it and from 0.4 ns after it, by when the step has settled to within a few fs. A Fourier series to the fifth harmonic gives the sensitivity g(x) in rad/C, and g for tn is g half a cycle on.
- Device noise. 24 bias points evenly over one cycle before the first kick each get a .noise run (benches/decks/noise_osc.sp, `.options sparse`) with tp and tn held by sources at their voltages of that instant. The noise is the current into each held node and into both, at the carrier for the white sources and from 100 kHz to 100 MHz for flicker.
- Combination (Hajimiri's formulation with cyclostationary weighting). A white source adds the mean over the cycle of |g_p h_p + g_n h_n|^2 S, where the sum output gives the cross term between the nodes. A flicker source is slow against the cycle, so its currents into tp and tn add coherently, as the square of the mean of g_p a_p + g_n a_n, with a the signed root of the density at each point. The free-running phase noise is then A/f^2 for the white sources and its own slope for flicker.
- Devices are grouped by their wiring, so the drawn and the extracted cores group alike: the pair, the tail (the core's tail mirror and the bias block that feeds it), the varactors (with their coupling capacitors and gate resistors), the tank (coil and fixed capacitor), the bank, the loads (buffer and dividers) and the rest.

What the bias points leave out:

- The AC-coupled varactor gates and bank nodes sit at their DC bias in each .noise run, not at their level of that instant, so their noise is taken at the mean bias.
- Low-frequency noise on the varactor gates moves their capacitance, a frequency modulation that a current into the tank does not describe. It is not covered.
- The tail node's capacitance acts only at the frequency of each .noise run.

## Loop and in-band sources

The loop is loop.LoopParameters at the lock point, from the bench's own fits: the model's pump fit at 50% duty (pump.loop_fits, run by this bench), with the delivered charge gain at the fit's offsets (±50 ps, ±200 ps, ±1 ns at a 20 ps step) and the PFD overlap and the sampling pulse at the balance offset at vmid, the filter (fits.filter_network, with the pump's and the hold's load on C2), the hold (fits.hold_capacitance and the varactors at the lock point), the sampling switch, Kvco at the lock point, and the divider chain's delay from the edges transient (benches/decks/noise_edges.sp).

- Pump. benches/decks/noise_pump.sp holds the filter node at the lock vtune with up and dn both on, as during the PFD's reset overlap, and gives the current into it from 10 kHz to 20 GHz. The pump's part flows only in the overlap, so its density is folded by the window's harmonics, duty^2 sinc^2(k duty) around each multiple of 250 MHz. A white noise thus scales with the duty (0.166) and a noise slow against the period with its square. Most of the pump's noise comes from its mirror reference and the bias block, filtered by their gate capacitors, and falls in between.
- Filter. R1's thermal noise reaches the held node through C1 in the same run and flows all the time.
- Hold. The hold capacitor's kT/C does not appear in .noise and is added by hand (design review, R14): kT/(C_hold + varactors) sampled once a period and held, through Kvco.
- Reference buffer, PFD and dividers. Each of 23 stages that time the reference and feedback edges has an instance of its block of its own in benches/decks/noise_logic.sp, with the stage's input forced to the level it has when its output crosses, and its output held at the crossing level. The held node gives the noise current S and the drive current I, and the edges transient gives the ramp t from the start of the swing to its middle. The jitter is sqrt(S t / 2) / I, once a reference period, and the flicker part moves the delay by i t / I. The CML latches' clocks rest and the converter's first inverter sits at its trip point, so there I is the node's capacitance (1 GHz) times the transient's slope. The stages are the refbuf's two inverters, each PFD flop from its clock inverters to Q_N, the pass gate and the up or dn driver, both div2 outputs, the three inverters of cml2cmos and the last four nodes of div6. The pump's own gate drivers and the sampling pulse are not covered.

## Results

signoff sim signoff/sarfwd.toml noise --corner slow, at commit cad3b77 (ss, 1.14 V, 125 °C, wcs passives), extracted oscillator core, other blocks schematic. Every figure is an estimate from .noise and simulated sensitivities.

| Figure | Slow |
|---|---|
| Integrated jitter, 100 kHz to 100 MHz (jitter_ps, the specification's limit 1.5 ps, stretch 1.2 ps) | 0.374 ps |
| Of which the oscillator's own noise | 0.125 ps |
| Of which the in-band sources | 0.353 ps |
| Lock code, vtune, Kvco | 9, 0.615 V, 167 MHz/V |
| Loop bandwidth and phase margin at the lock point (loop.py) | 4.37 MHz, 57.3° |
| Delivered pump gain, PFD overlap, loop delay | 328 µA, 0.663 ns, 747 ps |
| Tank amplitude (differential peak), core power | 0.641 V, 2.07 mW |
| Sensitivity of a kick into tp, rms and mean (over C·A, 0.250 pC) | 0.383, 0.003 |
| Free-running phase noise at 1 MHz, all sources | -108.3 dBc/Hz |
| Output phase noise at 100 kHz, 1 MHz, 10 MHz, 100 MHz | -103.0, -105.6, -123.6, -149.5 dBc/Hz |

A kick into one node of an ideal differential tank has an rms sensitivity of 1/(2√2) = 0.354 on this scale, and its mean is zero.

| Source | Jitter (fs) | Share of the variance (%) |
|---|---|---|
| Pump, white part of its noise in the overlap | 254 | 46.1 |
| PFD (both flops, pass gates and drivers) | 164 | 19.3 |
| Divider chain (div2, div2, cml2cmos, div6) | 134 | 12.8 |
| Pump flicker in the overlap | 105 | 7.9 |
| Oscillator: pair | 74 | 3.9 |
| Oscillator: coil and fixed capacitor | 72 | 3.7 |
| Oscillator: tail and bias flicker | 50 | 1.8 |
| Filter (R1) | 44 | 1.4 |
| Oscillator: tail and bias, thermal | 37 | 1.0 |
| Hold kT/C (86 µV on 0.74 pF) | 33 | 0.8 |
| Reference buffer | 30 | 0.6 |
| Oscillator: bank, varactors, loads | 21, 20, 19 | 0.3, 0.3, 0.2 |

The largest edges are the converter's first inverter (336 fs), the flops' internal net5 (297 fs each), the second inverter of cml2cmos (215 fs) and the quarter-rate div2 output (184 fs). Over one reference period the reference path adds 409 fs rms and the feedback path 650 fs.

The plan's budget was 0.6 ps. The oscillator comes in below its allowance, at -108.3 dBc/Hz at 1 MHz against -105, and the in-band sources above theirs, 0.35 ps against 0.3. The pump's mirror reference is the largest single source: the PMOS reference diode and its NMOS feed (xpdiode, xnref) and the bias block's mirrors, whose noise the source arrays multiply by 12 to 15 and which reaches out during every overlap. More capacitance on the pump's source gates, or a larger reference current with a smaller ratio, would lower it if the margin is needed.

## Check against Leeson

The oscillator alone is checked against Leeson's formula, L = (2 F k T / P) (f0 / (2 Q Δf))^2, at 1 MHz with the measured differential amplitude of 0.641 V. The coil of spice/coil.spice alone (0.9 nH and 3.393 Ohm a half) has Q 10.0 at 6.01 GHz. With the varactors, the bank and the loads at the lock point, an .ac run of the tank with the core's tail off (benches/decks/noise_tank.sp) gives 519 Ohm at 5.98 GHz, Q 7.68. P is the power the amplitude dissipates in that resistance, 396 µW. The core draws 2.07 mW.

| Case | Leeson, F = 1 | Budget |
|---|---|---|
| Coil alone (Q 10.0) | -114.8 dBc/Hz | -114.0 (coil line) |
| Loaded tank (Q 7.68) | -113.7 dBc/Hz | -113.1 (coil, varactor, bank and load lines) |
| Every source | | -109.9 thermal, -108.3 with flicker |

- The passive lines lie 0.6 to 0.8 dB above Leeson with F = 1. The measured sensitivity's rms is 0.383 against the 0.354 of a sinusoid, which is 0.7 dB, and the coil line also holds the coil's substrate resistors (about 5% of its loss). The loaded Q is read with the pair off, whose junctions and gate losses differ from the oscillating pair's.
- The pair and the tail's thermal noise add 3.2 dB, so Leeson's F would be 2.4 for the thermal noise.
- The tail's flicker adds 1.6 dB at 1 MHz, where it equals the pair's thermal noise, and dominates below. The sensitivity's mean is small, but its shape is not symmetric about the peaks, so a slow tail current that the pair steers to each side in turn weighs with a mean of its own. Leeson's formula has no flicker term at this offset.

## CPU time

The bench took 3.99 CPU minutes at slow, within the 10 CPU minutes set for it, with one thread per ngspice run and the decks one at a time (deck_cpu.txt of the run). Its vco transient at code 9 (vco_tran_c9, 18.5 ns over seven tuning points at 3.3 ps, as in the vco bench) took 15.6 CPU s on this machine.

| Decks | CPU s |
|---|---|
| Impulse sensitivity transient (noise_isf) | 82.5 |
| 24 bias points (noise_osc) | 50.8 |
| Pump gain runs at VL, vmid and VH | 44.3 |
| Lock band (vco transients) | 20.7 |
| Stages of the edges (noise_logic) | 19.5 |
| Edges transient (noise_edges) | 13.1 |
| Tank, pump noise, filter, hold, switch and loads | 5.1 |
| All decks | 236 |

The rest, about 3 s, is the bench's own Python.
