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

The loop model lives in model/: the Verilog-A oscillator (vco.va), the behavioural blocks (blocks_behav.spice), the behavioural loop deck (loop_deck.py) and the sampled loop in z (loop.py), which gives the closed-loop bandwidth and phase margin from the pump charge per cycle, the filter's response at the sampling instant, the charge sharing with the hold capacitor and the zero-order hold. The benches in benches/ fit the model at each corner from short transistor runs.

## Results

@RESULTS@

## Sign-off

The project needs the sign-off command `signoff` on the PATH. It reads signoff/sarfwd.toml, which includes the specification's limits (signoff/sarfwd.limits.toml, a locked copy), runs every bench at the typical, slow and fast corners and over 20 fixed-seed mismatch samples where a row asks for them, plants the fault in tests/faults/ in a copy and checks that a row catches it, and ends with one verdict line. Only SIGNOFF PASS is signed off. The present run ends SIGNOFF OPEN: every row not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason, and CI prints that list. signoff/vco_core.limits.toml is the locked row of the drawn core, kept as an equal copy for the layout that follows.

@BENCHES@

A whole transistor loop costs about 45 CPU minutes per simulated microsecond, so the settling run and the ten-cycle run stand in for it, as the specification allows above 30 minutes a corner.

## Getting started

The machine needs ngspice 45, OpenVAF, the `signoff` command, python3 with pip, and the IHP SG13G2 kit under $PDK_ROOT. Two commands do the whole set-up and run:

```
make loop    # installs the Python packages, compiles the oscillator model, runs the settling run at typical and draws doc/plots/lock_typical.png
make test    # installs the Python packages, compiles the oscillator model, runs the tests
```

`make vco`, `make pump`, `make model` and `make cycles` run the other benches at typical, and `make signoff` runs the whole sign-off. `make crossings` runs the model, pump and vco benches at the crossings of the specification's ranges (outside CI) and writes doc/crossings.md. CI (.ci/run) installs what it uses, runs `make test`, then `signoff run signoff/sarfwd.toml`, prints its CPU minutes, and fails on SIGNOFF FAIL or ERROR.

## Design notes

- The varactors are sg13_lv_nmos devices with rfmode=1. The kit's accumulation varactor is thick-oxide and its model stops a transient above 50 °C, so the thin-oxide NMOS serves. Their gates are AC-coupled from the tank through cap_cmim and biased through rppd at 0.65, 0.85 and 1.10 V (taps 13, 17 and 22 of the bias string), so that the top slice's oxide stays within 1.32 V with vtune at the pump's limits (doc/notes/vco-gate-stress-rails.md, doc/notes/vco-kvco-flatness.md).
- The pump's reference forces VDD/2 across an rppd resistor of the same type as R1, so Icp·R1 moves only with VDD. The oscillator tail has a reference of its own, a diode's Vgs across rppd, which moves less over corners than VDD/R and keeps the tank amplitude and Kvco closer together (doc/notes/vco-kvco-corners.md). The untrimmed pump current is 370 µA, which centres the loop bandwidth (doc/notes/loop-bandwidth-centring.md).
- The filter and the hold node are preset from switched rppd dividers of their own, so the preset no longer loads the bias string (doc/notes/preset-source.md).
- The divide-by-6 ring corrects itself from its two illegal states (doc/notes/div-illegal-states.md).
- Design failures met on the way are kept in doc/notes/, and the review findings with the test that covers each are in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the coil model and the top sarfwd.spice |
| model/ | the model alone: the Verilog-A oscillator, the behavioural blocks and loop deck, and the sampled loop loop.py |
| benches/ | every bench and every fit that runs transistors (vco, pump, model, loop, cycles, the fits, the divider chain), the measurement module, the crossings runner, plot scripts and hand-run checks |
| tables/ | gm/ID and delay tables with their generator |
| signoff/ | sarfwd.toml, the locked limits and the pending list |
| tests/ | pytest for the measurement code and the model, cases/, and the planted fault in faults/ |
| doc/ | datasheet, design_review.rst, crossings.md, notes/ on design failures, plots/ |
