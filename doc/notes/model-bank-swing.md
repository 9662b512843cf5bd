# Bank fit: the tuning swing bends with the code

## What failed

With ss devices at 1.14 V, -40 °C and wcs passives, the model bench stopped on the bank fit before it gave a loop figure. The separable bank missed code 0 at VH (0.760 V) by 3.25 MHz against the 3 MHz limit. The bank was then 1/f² = P(code) + (1 + g1·d)·Q(vtune), with d = code - code_ref, P a quadratic in the code plus a weight of its own for bit 4, and Q the cubic of the reference code (code 10 at that point).

## Cause

The swing's change with the code is not a straight line. We refitted the points of the stopped run (the bench now writes them to bank_points.json in its run folder before the fit) and of the typical run with each added term.

| Terms beyond P's quadratic and bit 4 | Worst miss, ss and -40 °C (MHz) | Worst miss, typical (MHz) |
|---|---|---|
| g1, as before | 3.25 | 1.83 |
| g1, g2 | 3.01 | 1.74 |
| g1, bit 3 | 3.25 | 1.74 |
| g1, g2, bit 3 | 2.79 | 1.49 |

With g2 alone the worst miss stays 0.01 MHz over the limit, so bit 3's weight is kept as well. The largest misses that remain are code 8, 1.6 to 2.8 MHz low at all three tuning voltages, and code 24, 2.7 MHz high at vmid.

The second swing term g2 (per code², about code_ref) comes out negative at every point fitted: -2.9e-4 at ss and -40 °C, and -1.7e-4 at typical at 27, -40 and 125 °C. Bit 3's own weight comes out positive at every point, from 0.44e-23 to 1.70e-23 s², under 0.8% of the bit. The signs hold from point to point, so we take both terms as properties of the bank rather than of the fit.

Other forms either fitted the same points worse or did no better against codes outside the fit:

- A cubic in P with both swing terms gave 1.80 and 1.37 MHz, but its cubic term changed threefold between the two points and traded against bit 4's weight.
- A shift of Q in vtune in proportion to d gave 2.94 MHz at ss and -40 °C in place of g1, and 2.71 MHz beside g1 and g2.
- Against the vco bench's runs of the codes the model bench does not run (4 to 7, 9 and 11 to 15 at ss and -40 °C, 7, 9 to 12, 14, 15 and 17 to 19 at typical, at VL, vmid and VH, from `signoff sim signoff/sarfwd.toml vco -j 1` at the same points), the kept form misses by at most 2.63 and 2.44 MHz, against 2.88 and 2.15 MHz with g1 alone and 3.15 and 2.16 MHz with the cubic. The two benches' runs of code 10 at ss and -40 °C differ by up to 0.65 MHz themselves, so these checks resolve about 1 MHz.

## Fix

- BankOscillator and the Verilog-A model take gain_code2 (swing = 1 + gain_code·d + gain_code2·d²) and p_bit3 (added to P where bit 3 is set). The card carries both, so the cold start in the model bench and the logic and drift benches, which build their deck from the card, run the same equations. The Verilog-A model reads bit 3 through the same narrow tanh as bit 4.
- fit_bank adds gain_code2 where the codes other than the reference sit at three offsets or more, so one of them checks the curvature. It adds p_bit3 where bit 4 has its weight, bit 3 is set on two codes and clear on two, and a sixth code leaves a check on the five terms of P. The survey codes 0, 8, 16, 24 and 31 and a lock code outside them give both. A lock code among the survey codes leaves p_bit3 out.
- The fit stops on a swing that is not positive at any code from 0 to 31.
- The model bench prints fit_bank_residual_mhz when the fit stops on its misses as well as when it passes.

## Runs

Every figure comes from the model bench under signoff, `signoff sim signoff/sarfwd.toml model -j 1` with the corner given, on the extracted core and schematic blocks. `--corner typical` runs typical at 27, -40 and 125 °C, and `--corner slow --at temp=-40` runs ss, 1.14 V and wcs passives at -40 °C. The runs before the fix are of the same design with the earlier bank fit: `--corner typical` (its 27 °C point, which repeats the README's figures) and `--corner typical --at temp=-40`, while at ss and -40 °C the bench stopped on the fit.

| Point | fit_bank_residual_mhz | Reference code | gain_code | gain_code2 | p_bit3 (1/GHz²) | bw_mhz | pm_deg, least | lock_us |
|---|---|---|---|---|---|---|---|---|
| Typical, before | 1.826 | 13 | | | | 3.281 to 4.710 | 57.24 | 6.345 |
| Typical | 1.488 | 13 | 1.894e-3 | -1.727e-4 | 9.335e-6 | 3.265 to 4.682 | 57.29 | 6.345 |
| Typical, -40 °C, before | 2.117 | 13 | | | | 2.802 to 4.395 | 57.32 | 6.201 |
| Typical, -40 °C | 1.999 | 13 | 1.364e-3 | -1.715e-4 | 4.372e-6 | 2.789 to 4.370 | 57.36 | 6.201 |
| Typical, 125 °C | 0.842 | 12 | 2.542e-3 | -1.670e-4 | 1.703e-5 | 3.459 to 5.073 | 56.65 | 6.433 |
| ss, 1.14 V, -40 °C, wcs, before | stopped at 3.25 | 10 | | | | | | |
| ss, 1.14 V, -40 °C, wcs | 2.785 | 10 | 6.549e-3 | -2.884e-4 | 1.266e-5 | 2.096 to 4.376 | 52.43 | 6.141 |

At typical the new terms move Kvco over the covering bands by 0.6% or less, and the bandwidth by as much. Typical at -40 °C stays below the 3.0 MHz floor of loop_bandwidth_cold in 12 of its 72 cases, before and after the fix.

At ss and -40 °C the point now gives figures, and it misses the 3.0 MHz floor in 30 of its 60 cases. Kvco spans 104.7 MHz/V (code 14 at VH) to 187.8 MHz/V (code 5 at VL) over the covering codes 5 to 14. The bandwidth's ratio of 2.09 within the point exceeds the 1.83 that the limits allow, so no pump current or R1 can place it, as the crossings note found with the limit raised.
