# sarfwd

sarfwd is the forwarded-clock PLL of a die-to-die link in IHP SG13G2. It makes the 6.0 GHz differential clock that each transmitter forwards beside its data, from a 250 MHz reference (N = 24), with sg13_lv devices at 1.2 V ±5% from -40 to 125 °C. A tri-state PFD drives a current-steering charge pump into a passive R-C1||C2 filter. A switched-capacitor sample-and-hold, clocked from the falling edge of the reference, passes the filter voltage to the varactors only after the pump has switched off, so the varactors never see pump ripple. The oscillator is a cross-coupled NMOS LC core with AC-coupled MOS varactors in three slices and a 5-bit binary-weighted cap_cmim bank.

## Block diagram

```
 ref 250 MHz
     |
  refbuf ---------------+---------------------+--------------------+
     |                  |                     |                    |
     v                  v                     v                    v
    pfd --up/dn--> cp --+--> lpf (R1, C1, C2)  sh (samples on the   pwin --> pe_flag
     ^             ^    |       |              falling ref edge)
     |             |    +-------)-----------> in      out --vtune--> vco_core <-- coil
     |           bias --------- window (on C1) --> win_hi, win_lo       |    (pi model, Q 10)
     |                                                                  +--> obuf --> clk_p, clk_n
     |                                                                  |
    fb <-- div6 <-- cml2cmos <-- div2 (3 GHz) <-- div2 (6 GHz) <--------+
```

Every block is a hand-written SPICE subcircuit in spice/, one block a file, sized from the gm/ID and delay tables in tables/. The top netlist spice/sarfwd.spice wires them. The control logic (band search, lock detection, drift tracking) is not written yet, so the benches drive the band code, enables and preset directly.

## Results

Figures from one run of `signoff run signoff/sarfwd.toml` by .ci/run on a clean clone, all from the schematic with estimated wire loads, since no block is drawn yet. The vco and pump benches are transistor runs; the loop bench is the settling run with the oscillator and dividers behavioural (fitted at the corner), and the cycles bench has every block on transistors. The limits are the specification's. That run took 34.7 minutes of wall time on 8 cores (229 CPU minutes), against the 30 minutes CI aims at.

| Row | Figure | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency in the window (GHz) | at most 5.85 | 5.499 | 5.323 | 5.667 | vco |
| range_high | highest frequency in the window (GHz) | at least 6.15 | 6.545 | 6.421 | 6.628 | vco |
| band_overlap | least overlap of adjacent bands (% of step) | at least 30 | 139.5 | 110.1 | 163.1 | vco |
| output_swing | least differential swing at the buffer (mV) | at least 300 | 532 | 390 | 649 | vco |
| device_stress (stretch) | largest thin-oxide voltage (V) | at most 1.32 | 1.257 | 1.192 | 1.312 | vco |
| reference_spur | spur from the tone on vtune (dBc) | at most -42 | -68.4 | -64.0 | -71.4 | pump |
| static_phase_error | worst of VL, vmid, VH (ps) | at most 150 | 15.8 | 29.4 | 19.8 | pump |
| static_phase_error_mismatch | 20 fixed-seed samples at typical (ps) | at most 150 | 14.4 to 38.3 | | | pump |
| lock_typical, lock_corners | residual offset, last 20 cycles (ps) | at most 150 | 5.2 | 13.1 | 10.9 | loop |
| lock_typical_ripple, lock_corners_ripple | peak-to-peak, last 20 cycles (ps) | at most 10 | 0.26 | 0.83 | 0.59 | loop |
| lock_typical_count, lock_corners_count | cycles per fb period, difference from 24 | 0 | 0 | 0 | 0 | cycles |
| lock_typical_correction, lock_corners_correction | C1 move against the starting error (mV) | at least 1 | 2.62 | 1.25 | 3.79 | cycles |
| power, power_corners (stretch) | supply power in lock (mW) | at most 30 | 11.3 | 8.5 | 15.0 | cycles |

Other figures of the same run:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Band step (MHz) | 31.5 | 36.0 | 26.9 | vco |
| Kvco over the covering bands, local slopes (MHz/V) | 164 to 217 | 177 to 229 | 132 to 203 | vco |
| Range margin below 5.85 / above 6.15 GHz (%) | 6.0 / 6.4 | 9.0 / 4.4 | 3.1 / 7.8 | vco |
| Lock code and vtune at 6.0 GHz | 14, 0.554 V | 10, 0.646 V | 19, 0.640 V | vco |
| Least tank amplitude over the covering bands (V) | 0.62 | 0.49 | 0.75 | vco |
| Least start-up gain gm·Rp over all codes | 3.77 | 2.80 (code 31) | 4.82 | vco |
| Up/down mismatch, worst of VL and VH (%) | 3.1 | 2.1 | 5.0 | pump |
| Sampling pulse start after the pump is off / width (ns) | 1.50 / 0.60 | 1.30 / 0.85 | 1.65 / 0.42 | pump |
| Settling from 300 ps to within 20 ps (ns) | 492 | 388 | 524 | loop |
| Ten-cycle run, phase error start / end (ps) | 50.0 / 34.6 | | | cycles |

Random jitter and phase noise are not estimated yet (the noise bench is not built). The simulations are noiseless, and no figure here is a jitter figure.

## Sign-off

The project needs the sign-off command `signoff` on the PATH. It reads signoff/sarfwd.toml, which includes the specification's limits (signoff/sarfwd.limits.toml, a locked copy), runs every bench at the typical, slow and fast corners and over 20 fixed-seed mismatch samples where a row asks for them, and ends with one verdict line. Only SIGNOFF PASS is signed off. The present run ends SIGNOFF OPEN: every row not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason, and CI prints that list.

| Bench | Run | What it prints |
|---|---|---|
| vco | benches/vco.py | range, band overlap, buffer swing and device stress over the bands that cover 5.85 to 6.15 GHz, with Kvco from local slopes near VL, vmid and VH, tank amplitude and start-up gain per code |
| pump | benches/pump.py | static phase error by charge balance at VL, vmid and VH, and the reference spur from the tone on the varactor control with the fitted Kvco |
| loop | model/loop_bench.py | the settling run: transistor refbuf, PFD, pump, filter, sample-and-hold, bias and window around the Verilog-A oscillator and dividers fitted at the run's corner |
| cycles | benches/cycles.py | ten reference cycles with every block on transistors, started in lock: cycle count, correction on C1 and supply power |

A whole transistor loop costs about 45 CPU minutes per simulated microsecond, so the settling run and the ten-cycle run stand in for it, as the specification allows above 30 minutes a corner.

## Getting started

The machine needs ngspice 45, OpenVAF, the `signoff` command, python3 with pip, and the IHP SG13G2 kit under $PDK_ROOT. Two commands do the whole set-up and run:

```
make loop    # installs the Python packages, compiles the oscillator model, runs the settling run at typical and draws doc/plots/lock_typical.png
make test    # installs the Python packages, compiles the oscillator model, runs the tests
```

`make vco`, `make pump` and `make cycles` run the other benches at typical, and `make signoff` runs the whole sign-off. CI (.ci/run) installs what it uses, runs `make test`, then `signoff run signoff/sarfwd.toml`, and fails on SIGNOFF FAIL or ERROR.

## Design notes

- The varactors are sg13_lv_nmos devices with rfmode=1. The kit's accumulation varactor is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide NMOS serves. Their gates are AC-coupled from the tank through cap_cmim and biased through rppd at 0.70, 0.95 and 1.20 V (taps 14, 19 and 24 of the bias string). A spacing of 0.12 to 0.15 V added up to a hump in Kvco (doc/notes/vco-kvco-flatness.md).
- The bias block forces VDD/2 across an rppd resistor of the same type as R1, so Icp·R1 moves only with VDD.
- Design failures met on the way are kept in doc/notes/, and the review findings with the test that covers each are in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil model and the top sarfwd.spice |
| benches/ | the vco, pump and cycles benches, the divider-chain fit, the measurement module and hand-run checks |
| model/ | the Verilog-A oscillator (vco.va), behavioural blocks, the settling bench and its fits |
| tables/ | gm/ID and delay tables with their generator |
| signoff/ | sarfwd.toml, the locked limits and the pending list |
| tests/ | pytest for the measurement code, with cases/ |
| doc/ | design_review.rst, notes/ on design failures, plots/ |
