# Top slice oxide at high supply, and the pump's output floor

The top varactor slice's oxide sees vg2 plus its gate swing less vtune. The vco bench takes vtune to the lowest level the loop can leave it at and judges device_stress there. A loop driven below its band holds dn on, and the pump used to pull its output to within 50 mV of ground. The pump now has an output floor. While dn alone is on, a source follower from VDD holds the output near (VDD - Vgs)/4, where Vgs is that of a small replica of the follower, and the vco bench measures that floor at each corner (benches/decks/pump_floor.sp) and runs its lower stress point there.

## What failed

At ss and 1.26 V the top slice's oxide reached 1.406 V at 125 C and 1.404 V at -40 C with bcs passives (design of 4dae879, runs /work/runs/l3/base), against device_stress's 1.32 V. With vg2's wider source (doc/notes/bias-vg2-headroom.md) the figures were 1.413 and 1.407 V (runs /work/runs/l3/l4). A probe of code 0 at 125 C with vtune at 0.05 V gave vg2 at 1.199 V and the top gate swinging from 0.927 to 1.455 V against a tank of 1.03 V differential peak. The stress is vg2 - vtune plus a gate swing of about half the tank's, and at ss with bcs the tail, the tank's amplitude and vg2's diode current are all at their highest.

## Attempts

All runs are the vco bench at ss, 1.26 V, 125 C with bcs passives on the extracted core, outside CI.

| Attempt | Change | device_stress (V) | Other figures | Run |
|---|---|---|---|---|
| Before | vg2's wide source, vtune down to 0.05 V | 1.413 | Kvco chord 112.0 to 130.6 MHz/V | /work/runs/l3/l4 |
| A | vg2 from tap 10 (VDD x 10/24) with a diode of half the width, for less slope on VDD | 1.427 | vg2 1.219 V there: the narrower diode leaves its zero-temperature-coefficient current and rises hot | /work/runs/l3/A |
| B | top slice's coupling 54 to 40 fF (in the extracted netlist) | 1.377 | Kvco chord 101.9 to 118.8 MHz/V, band overlap at typical 62.7% | /work/runs/l3/B |
| C | vtune's lower stress point at 0.2 V, the circuit unchanged | 1.296 | window figure 1.300 V, set by the pair and the bank switches | /work/runs/l3/C |

vg2 cannot come down far enough on its own. It would have to sit near 1.10 V at ss and 1.26 V, which is no higher than at ss and 1.14 V, and every reference this block has (VDD, the diode's Vgs, Vgs over rppd) makes vg2 rise at ss, at high supply or both. Less coupling on the top slice buys 36 mV for 9% of Kvco and 19 points of band overlap, so the two would have to go much further than the tuning swing allows. Raising vtune's floor acts volt for volt, and 0.15 V is enough.

## Floor

The follower (80 fingers of 1 um at L 0.13 um) sits between out and a PMOS switch that a nand2 of dn and upb closes only while dn alone is on. So it is open during the PFD's reset overlap and whenever the pump is off, and it takes no charge in lock. Its gate is one replica Vgs above (VDD - Vgs)/4, from a stack of rhigh (88 and 29 squares) and a one-finger replica at 5 uA, held by 0.5 pF.

Lowest hold voltage with dn held on, from the pump_floor deck (bias, pump at its largest trim, filter, hold and the core's varactors, started from the operating point with a few sampling pulses, /work/runs/l4/final):

| Point | Hold floor (V) | Pump output floor (V) | CPU s |
|---|---|---|---|
| ss, 1.26 V, 125 C, bcs | 0.2027 | 0.2151 | 6.6 |
| ss, 1.26 V, -40 C, bcs | 0.1495 | 0.1631 | 7.6 |
| ss, 1.26 V, -40 C, wcs | 0.1486 | 0.1602 | 7.6 |
| tt, 1.2 V, 27 C | 0.1712 | 0.1830 | 6.5 |
| ff, 1.26 V, -40 C, bcs | 0.1922 | 0.2034 | 7.3 |
| ff, 1.14 V, 125 C, bcs | 0.2171 | 0.2263 | 8.6 |
| ss, 1.14 V, 125 C, wcs | 0.1667 | 0.1764 | 6.2 |
| ss, 1.14 V, -40 C, wcs | 0.1169 | 0.1280 | 6.8 |

The hold sits 10 to 14 mV below the output, because each sampling pulse steps it down as the switch opens. The floor is lowest cold, where the follower needs more Vgs than its replica for the pump's current. A follower of 40 fingers left 0.11 V at ss, 1.26 V, -40 C.

With the floor, the stress runs at ss and 1.26 V give 1.300 V (125 C, bcs), 1.305 V (-40 C, bcs) and 1.303 V (-40 C, wcs) (runs /work/runs/l3/floor). The top slice at the floor reaches 1.296 V hot and 1.305 V cold, about level with the bank switches and the pair in the window.

## Cost in lock

At VL the follower conducts about 0.9 uA while dn alone is on (the pump bench's DC down current at VL fell from 351.9 to 351.0 uA at typical), and its source adds capacitance to out. The pump bench at typical, before and after (hand runs /work/runs/l4/pumpMain and /work/runs/l4/pumpD):

| Figure | Before | After |
|---|---|---|
| static phase error, worst (ps) | 21.67 | 22.41 |
| reference spur, worst (dBc) | -62.89 | -62.78 |
| charge gain, least and largest | 0.9222, 1.021 | 0.9197, 1.027 |
| charge gain of 1 ns pulses, least | 0.8996 | 0.9167 |

The 1 ns pulses gain, because the extra capacitance keeps out closer to its level during a long pulse. The behavioural pump of the loop model has no floor, because the floor acts only below the window, where the model's rows do not look.

## Sign-off figures that moved

The clean-clone sign-off run of d56fac2 holds the floor, vg2's wider source (doc/notes/bias-vg2-headroom.md) and the CI cuts, which move no figure (doc/notes/ci-run-cost.md). Against the run of 4dae879 these rows moved by more than their last digit:

| Row | 4dae879 | d56fac2 | Cause |
|---|---|---|---|
| device_stress, typical / slow (V) | 1.266 / 1.235 | 1.238 / 1.176 | the lower stress point now at the floor; fast stays 1.297 V, set in the window |
| band_overlap, typical / slow / fast (%) | 81.6 / 50.7 / 122.7 | 80.9 / 48.8 / 125.5 | vg2 4 to 9 mV higher at slow, which moves the top slice's step |
| core_range, slow (%) | 3.498 | 3.485 | the same |
| loop_bandwidth_cold, slow (MHz) | 3.25 to 4.53 | 3.35 to 4.46 | the same, Kvco flatter at ss and -40 C |
| phase_margin, typical / slow / fast (deg) | 55.03 / 53.80 / 55.44 | 54.81 / 53.77 / 55.25 | the follower's capacitance on the pump's output |
| static_phase_error, typical (ps) | 21.6 | 22.34 | the follower's current while dn alone is on |
| static_phase_error_mismatch (ps) | 8.04 to 40.38 | 8.87 to 34.83 | the samples draw mismatch for the pump's seven new devices too, so they are other instances than before (not traced further) |
| lock ripple, typical (ps) | 0.94 | 1.09 | not traced |
| jitter at slow (ps, estimate) | 0.3799 | 0.3781 | not traced |

The other rows moved less: the bandwidth at the other corners and temperature ends by at most 0.09 MHz at either end, the spur by at most 0.3 dB and the residual offset of the settling runs by at most 0.5 ps. Every row holds where it did before.
