# Loop gain of the sampled model

The sampled model of model/loop.py judges loop_bandwidth and phase_margin in the model bench. The loop bench checks it against the settling run (transistor refbuf, PFD, pump, filter, hold, bias and window around the behavioural oscillator and dividers fitted at the corner) after a 300 ps step. One factor on the model's pump gain is fitted to the settling run's phase error at each rising reference edge, and the settling run's own bandwidth (bw_fit_mhz) is loop.py's bandwidth with that factor. The transistor loop settles to a static error of about 8 to 11 ps, which the model lacks. We take the loop as linear about that error, so the fit starts from the first offset and settles to the mean of the last 20 offsets. Reading the residual as zero moves the factor by about 1.5% at typical.

## What was wrong

With the pump's DC currents (up_a and dn_a of the pump bench) as its gain, the model ran hot. The factor was 0.89, 0.78 and 0.87 at typical, slow and fast, and the sampled model's trajectory missed the settling run by up to 18% of the step at slow.

## Block by block

Each block's fit was compared with its behaviour in the settling run's own conditions.

| Block | Check | Effect on the fitted factor or on bandwidth |
|---|---|---|
| Pump | charge per cycle in the settling run against the pump bench's delivered gain and DC current | 0.79 to 0.89 of the DC current, the main cause |
| Filter node | the pump's output and the hold's input add 165, 186 and 175 fF to C2 at the lock vtune (typical, slow, fast), an .ac run with the pump idle and the sampling switch open | bandwidth +1%, factor unchanged |
| Divider delay | the fb edge shows the oscillator's phase 549, 734 and 438 ps earlier | bandwidth +1%, factor unchanged |
| Sampling instant | sample opening 100 ps later | bandwidth -0.6%, factor -0.7% |
| Hold | switch resistance doubled, C_hold 20% larger | bandwidth +1.8% and +0.4% |

The sensitivities are loop.py's own at the typical settling run's operating point. The filter load and the divider delay are now in the model (loop_delay and the C2 of both models), since they cost nothing. Neither moves the factor.

### Pump

The settling run's own pump charge is read from C1·v(c1) + C2·v(in) + (C_hold + varactors)·v(vtune) 100 ps before each reference edge, which changes only with the pump's charge. One slope a side and a common intercept are fitted against the cycle's phase error (settling_gain_up_ua, settling_gain_dn_ua in the loop bench).

| Corner | DC up / dn (uA) | Pump bench, 25 to 200 ps, up / dn (uA) | Settling run, up / dn (uA) |
|---|---|---|---|
| Typical | 412 / 406 | 375 / 359 | 352 / 363 |
| Slow | 340 / 342 | 305 / 276 | 269 / 278 |
| Fast | 499 / 492 | 449 / 389 | 407 / 393 |

The figures are at the lock vtune of each settling run (loop bench runs at commit ee8ccce, schematic blocks, oscillator fitted to the extracted core). The model now takes its gain from the pump bench's delivered charge (charge_gain_a): loop.py's icp is the mean of the up and down gains over 25 to 200 ps, interpolated over VL, vmid and VH at the case's vtune. The behavioural pump takes the up and down gains as its two currents.

The up and down gains differ by up to 13% (fast, VH), and in the behavioural pump that difference would also set the net charge of the PFD overlap. Without a correction the behavioural loop settled to -32, -87 and -60 ps at typical, slow and fast. A current while both switches are on (overlap, a share of icp) puts the zero of the net charge back at the pump fit's balance offset. That offset is the setting at the sources, which reads about 9 ps later than the offset at the PFD inputs at typical, so the behavioural loop settles to +4.4, +2.9 and -2.3 ps against -8.3, +7.9 and -11.3 ps in the settling run. The pump fit should give the balance at the PFD inputs.

The delivered gain falls at large offsets: at 1 ns it is up to 17% below the 25 to 200 ps gain, most at VL and least at VH (0.3 to 8%). One gain a side therefore does not cover acquisition. The behavioural pump keeps the 25 to 200 ps gain for the first 200 ps of phase error (knee, the overlap plus 200 ps of pulse) and a lower gain beyond it, chosen so that the charge at 1 ns equals the pump bench's. The model bench prints what this leaves at ±50 ps and ±1 ns as fit_cp_gain_cover_pct.

The down side of the settling run agrees with the pump bench within 1%. The up side delivers 6 to 12% less, and this is what is left of the loop-gain factor. In the settling run the up pulses follow each other for about 30 cycles after the step, while the pump bench takes each offset cycle after a zero-offset cycle. Runs of the pump bench's own deck with six cycles of the same offset after two zero-offset cycles show the cause (slow, each cycle against the zero-offset cycle, channel currents of the output switches).

| Point, offset | 1st cycle (uA) | 2nd | 3rd | 4th | 5th | 6th |
|---|---|---|---|---|---|---|
| VH, +150 ps | 298 | 283 | 271 | 263 | 256 | 251 |
| vmid, +150 ps | 326 | 313 | 305 | 299 | 296 | 293 |
| VH, -150 ps | 242 | 237 | 233 | 231 | 230 | 229 |

The up side loses 10 to 16% over six cycles and the down side 5%. This is the mechanism of the pump's dummy node (design review, H3 and H6): the dummy does not return to out between pulses that follow each other, so each pulse starts further from the balance. The sampled model cannot carry that memory. Either the pump is mended so that a repeated pulse delivers what an isolated one does, or the pump bench measures the delivered gain over repeated cycles of the same offset, which is what the loop meets after a step and in acquisition.

## Results

Loop bench at commit ee8ccce (schematic blocks, oscillator fitted to the extracted core). The factor is the settling run's gain over the sampled model's, whose pump gain is the delivered charge. Before the change, with the DC currents, the factor was 0.89, 0.78 and 0.87.

| Corner | Agreement, behavioural (%) | Agreement, sampled (%) | Factor | Fit's rms miss (%) | Model bandwidth (MHz) | bw_fit_mhz | Static error (ps) |
|---|---|---|---|---|---|---|---|
| Typical | 6.2 | 3.4 | 1.022 | 1.0 | 4.07 | 4.16 | -8.3 |
| Slow | 5.8 | 9.7 | 0.935 | 2.5 | 3.54 | 3.31 | 7.9 |
| Fast | 4.4 | 5.8 | 1.007 | 0.5 | 3.87 | 3.90 | -11.3 |

The slow corner keeps the largest gap, from the up side's loss over repeated pulses. The loop bench took 13.8, 10.9 and 14.2 CPU minutes at typical, slow and fast on a shared machine, where the bench before the change took 12.2 at typical. The pump's three gain runs add about 1.4 CPU minutes.

## Bandwidth against Icp

Bandwidth follows the pump gain almost in proportion (1.2 times the gain gives 1.19 to 1.20 times the bandwidth). The model bench's cases were run at commit a2bcd65 (typical, fast) and ee8ccce (slow), which give the same sampled cases.

| Corner | Model bench at 0.8 gain (MHz) | at the present gain | at 1.2 gain | Least phase margin (deg) | bw_fit_mhz at 0.8 / 1.0 / 1.2 |
|---|---|---|---|---|---|
| Typical | 2.33 to 3.59 | 2.87 to 4.51 | 3.44 to 5.44 | 57.8 | 3.32 / 4.16 / 5.02 |
| Slow | 2.13 to 3.51 | 2.64 to 4.41 | 3.17 to 5.29 | 57.4 | 2.64 / 3.31 / 3.99 |
| Fast | 2.71 to 3.46 | 3.33 to 4.32 | 3.97 to 5.21 | 56.2 | 3.14 / 3.90 / 4.69 |

With the delivered charge the model bench now misses loop_bandwidth at typical and slow (7 and 24 cases below 3.0 MHz). Over the three corners the cases span 2.64 to 4.51 MHz, a ratio of 1.71 against the 1.83 of the limits, so a pump gain between 1.14 and 1.22 times the present one puts every case inside, and 1.18 centres them. The settling run at slow sits 0.935 of the model, so for the transistors the lower end asks for 1.21 at least.

## With the mended pump

After the pump's switches were moved into saturation (pump commit 96e305a, merged as d949695), the settling run no longer settles to zero within the loop bench's 20 ps band. It ends at -25, +48 and -29 ps at typical, slow and fast (flat within 2.3 ps over the last 30 offsets), so the bench stops at the settling time and prints no agreement or factor (loop bench runs of d949695, schematic blocks). Fitted by hand to those trajectories, with the sampled model of the runs at ee8ccce (the same blocks apart from the pump), the loop gain is 391, 267 and 460 uA and the settling bandwidth 4.35, 3.24 and 4.25 MHz at typical, slow and fast. At slow the mended pump delivers no more in the loop than the first one (268 uA). The mended pump's zero of net charge has moved, and the static error has to come back before the loop's gain can be read against the model.

The model bench with the mended pump (d949695, typical and slow) gives 3.33 to 4.80 MHz at typical and 2.97 to 4.38 MHz at slow, with at least 57.2 degrees of margin. At 0.8 and 1.2 times the pump gain the cases span 2.68 to 3.82 and 4.01 to 5.77 MHz at typical, 2.38 to 3.48 and 3.58 to 5.24 MHz at slow. The one gain a side with its knee misses the pump bench's delivered gain by at most 1.2% (typical) and 1.9% (slow) at ±50 ps and ±1 ns.
