# Amplitude loop on the oscillator tail (attempt, not taken)

Kvco follows rppd because the tail reference forces a diode's Vgs across rppd, so the tail current, the tank amplitude and the varactors' C-V smearing all move against the resistor. We tried to hold the amplitude with a loop instead. The loop holds it, but the core's own tail filter makes it too slow for the vco bench's transients and for the slow corner, so nothing of it is in the design.

## Choice

A tail reference that does not divide by rppd has to divide by rhigh or rest on the transistors. rhigh spreads by about 8.3% against rppd's 3.3%, moves by ±25% at the kit's corners and has -2300 ppm/K, which moved the tail by about 50% from -40 to 125 °C at typical when it was tried in the tail reference. A current set by the transistors alone follows mobility and threshold, which the corners pair with temperature in the same direction. Neither was simulated here. An amplitude loop compares the tank's crest with a fraction of VDD taken from the bias string, which is a ratio of like resistors, so we built that.

## Candidate circuit

The block sat beside the core and added a steered current to ib_tail. The bias block's tail mirror was cut from 8 to 5 reference units (62.5 µA), and the loop steered up to 70 µA more into the core's diode.

| Part | Devices | Purpose |
|---|---|---|
| Coupling | 20 fF cap_cmim per side, 30 kOhm rhigh to vmid | 0.83 of the tank's swing on the detector gates, about 3.3 fF on each tank node |
| Detector | two NMOS 1 µm / 0.13 µm, source follower on a hold node, 2 µA sink | crest of either side, in weak inversion |
| Replica | one NMOS 1.2 µm / 0.13 µm at 2 µA, gate on vh | reference of vh - vmid = VDD/6 plus the detector's loss |
| Integrator | PMOS-input OTA, 40 µA, 0.2 pF in series with 8.5 kOhm | integral action, the zero set on the core's tail-gate pole at typical |
| Steering | PMOS pair, 70 µA, the dump side on the OTA's mirror diode | adds 0 to 70 µA to ib_tail |

Other versions replaced the integrator with a resistor-loaded preamplifier (a proportional loop, loop gain about 2.3 or about 5).

## The plant

A 5 µA step out of ib_tail at the lock band (hand run of the vco bench's deck on the extracted core, the original design) shows where the loop's speed goes. ib_tail moves within 0.25 ns, but the core's tail gate sits behind the enable switch and its 100 fF filter capacitor and follows with a time constant that moves eightfold over the corners. The amplitude follows the tail gate.

| Corner | Tail-gate time constant (ns) | Amplitude change for -5% ib |
|---|---|---|
| Typical, code 14 | about 1.5 | -3.3% |
| Slow, code 10 | about 6 | -4.3% |
| Fast, code 20 | about 0.7 | -2.7% |

The tail gate is inside the drawn core, so the loop cannot go around it. A proportional loop rang at typical with a gain of about 5 and not at 2.3. An integrator tuned for typical crawls at slow and rings at fast.

Every deck also starts from the DC operating point, where the tank does not swing. The detector then reads no amplitude and the loop sits at its upper limit, so each transient starts with the largest tail. In the chip the same happens while the bias block runs and vco_en is still low.

## Figures

Sensitivity runs are hand runs of the vco bench's transient deck (benches/vco.py, seven tuning points) on the extracted core at code 14, typical corner, with rppd's sheet resistance at 234, 260 and 286 Ohm/sq from a library of our own in place of res_typ. The first point settles for 8 to 16 ns and the others for 3 to 4 ns, with 3 ns of measurement each, because the loops had not settled within the bench's own 2.5 and 1.5 ns. Kvco comes from the bench's cubic fit. The sensitivities are d ln / d ln R over the ±10% pair.

| Design | Amplitude | Kvco at VL | Kvco at vmid | Kvco at VH |
|---|---|---|---|---|
| As built (Vgs over rppd) | -1.08 | +0.30 | +0.24 | +0.94 |
| Proportional loop, gain about 2.3 | -0.37 | +0.12 | +0.02 | +0.24 |
| Proportional loop, gain about 5 | -0.18 | +0.09 | -0.02 | +0.15 |
| Integrator | -0.14 | +0.04 | -0.01 | +0.09 |

The integrator and the proportional loop with a gain of about 5 stay within the 0.15 target at all three points, and the second of them rings. The residual amplitude term comes from the detector, whose loss still depends a little on its bias current.

Start from the DC operating point in the same deck (amplitude differential, V):

| Design | Corner | Peak at the start | Settled within 0.5% after |
|---|---|---|---|
| As built | typical | 0.685 | about 5 ns (1.8% high at 2.5 ns) |
| Proportional, gain about 2.3 | typical | 0.85 | about 6 ns |
| Proportional, gain about 2.3 | slow | 0.72 | about 12 ns |
| Proportional, gain about 5 | typical | 0.83 | rings with a 5 ns period, about 10 ns |
| Integrator | typical | 0.95 | rings, about 14 ns |
| Integrator | slow | 0.81 | not within 18 ns |
| Integrator | fast | 1.07 | rings, about 14 ns |

A peak of 1.07 V differential at fast would put the pair well above the 1.32 V stress limit for several nanoseconds at every start.

At typical and code 14 the amplitude over temperature was already flat with the built reference (0.66 to 0.68 V at -40, 27 and 125 °C), and the integrator gave the same range. Kvco at VL, vmid and VH moved from 146, 172 and 129 MHz/V at -40 °C to 129, 156 and 142 MHz/V at 125 °C as built, and from 146, 172 and 132 to 124, 158 and 149 MHz/V with the integrator.

## Why it was not taken

- The vco bench starts each transient 2.5 ns before its first point and settles 1.5 ns after each vtune step. With the integrator the first point needs about 20 ns at slow. The bench's transients would grow two to three times, and the model bench's fits with them, which the CPU budget cannot carry.
- The start overshoot from the loop's upper limit stresses the pair at fast, and the loop needs a preset that holds it near its working point while the tank does not swing, both in the DC operating point and while vco_en is low.
- The plumbing into every deck that runs the core with the bias block was not done, and the noise, model, pump and cold-start benches were not run with the loop.

## What would make it work

- A core whose tail gate is reachable without the 100 fF filter behind the enable switch, or a filter that does not slow down at ss, 1.14 V and 125 °C. That needs a redraw of the core.
- A preset of the integrator while no swing is detected (for example a detector threshold that powers the OTA only once the crest passes a second replica), so that every start begins at the built tail.
- A detector bias that does not follow rppd, which removes most of the residual -0.14.

## Reference runs of the design as built

`signoff sim signoff/sarfwd.toml vco --corner C -j 1` (extracted core, schematic bias, buffer and divider), with `--at temp=-40` and `--at temp=125` at typical.

| Figure | Typical | Slow | Fast | Typical, -40 °C | Typical, 125 °C |
|---|---|---|---|---|---|
| range_low (GHz) | 5.465 | 5.296 | 5.635 | 5.466 | 5.454 |
| range_high (GHz) | 6.489 | 6.370 | 6.586 | 6.501 | 6.459 |
| band_overlap (%) | 81.1 | 59.9 | 90.5 | 82.1 | 77.7 |
| output_swing (mV) | 533.3 | 407.1 | 638.1 | 538.8 | 495.2 |
| device_stress (V) | 1.252 | 1.191 | 1.309 | 1.251 | 1.254 |
| Tank amplitude over the covering bands (V) | 0.643 to 0.731 | 0.590 to 0.700 | 0.689 to 0.773 | 0.634 to 0.735 | 0.635 to 0.731 |
| Kvco chord over the covering bands (MHz/V) | 141.2 to 163.4 | 147.6 to 168.1 | 132.3 to 153.8 | 141.1 to 167.4 | 135.9 to 157.5 |
| Lock code, chord (MHz/V) | 13, 148.3 | 9, 157.7 | 18, 150.1 | 13, 152.6 | 12, 142.8 |
| Core current (mA) | 1.892 | 1.811 | 2.020 | 1.844 | 1.966 |
