# Pump delivered charge

## Mechanism

The loop gain of the pump is the charge it delivers per unit of phase error, and in the first current-steering pump that charge was 0.67 to 0.99 of the DC current of its side. Two effects took it away.

- While only one switch points at out, the whole pump current runs through the dummy branch. The dummy buffer's 80 uA tails cannot carry it, so the 0.25 pF dummy node slewed by about 1 mV/ps. The idle source node rides with dummy through its switch in triode, and when the late switch joins it is recharged from out, against the pulse.
- The on-switch itself sat in triode, so psrc or nsrc followed out while out moved by about 55 mV in a 200 ps pulse on C2. The source node's charge for that step came from the pulse and went to dummy afterwards.

The pump bench now measures the ratio (`charge_gain_*`), as the channel current of the two output switches integrated over each reference period. Each offset cycle is taken against the zero-offset cycle before it, in one gain run a point (0, 0, -25, 0, 25, ... -1000, 0, 0, 1000 ps, 88 ns), at a 10 ps step. At 20 ps the 25 ps points moved by up to 4% from edge timing and charge error, and at 10 ps they lie within 0.6% of a 5 ps run. A probe at the output over one cycle would read about 2.5% low because out has not relaxed through R1 by the end of the cycle.

## Fix

The switches now conduct in saturation. Their gates are driven from inside the pump, the PMOS switches between vdd and vglp and the NMOS switches between vss and vghn, which keeps psrc and nsrc about 0.26 V inside their supply rails whichever switch conducts and wherever out and dummy sit. vglp and vghn each come from two wide diodes in series, biased at 225 and 200 uA so that the gate charge the drivers return moves them by less than 20 mV. Each driver turns its switch on faster than off, so the two switches of a side overlap and the source nodes never float at a switch-over. The dummy capacitor grows to 2 pF, so dummy itself moves by about 40 mV in a 200 ps pulse and the dummy switches stay in saturation.

doc/plots/pump_delivered_charge.png shows dummy minus out, and the movement of psrc and nsrc, in the ±200 ps cycles at vmid and typical, before and after (schematic, the gain deck at vmid with the source nodes and dummy written as well). Dummy minus out peaks at 224 mV and -167 mV before and at 98 mV and -66 mV after, most of it now the step of out on C2. psrc moved by up to 150 mV at each switch-over before and now by about 25 mV. nsrc still swings by up to 95 mV for about 100 ps at each switch-over, and the down side keeps the larger loss.

## Attempts

Ratios from 25 to 200 ps either way at VL, vmid and VH (schematic, hand runs of the gain decks at a 20 ps step unless stated).

| Attempt | typical | slow | Notes |
|---|---|---|---|
| first pump (pump bench, signoff runs, typical at a hand run) | 0.69 to 0.93 | 0.70 to 0.94 | fast 0.67 to 0.99, down side at VH worst |
| 1. switch gates at ideal levels (0.3 V and 0.85 V), dummy held still by a capacitor far beyond a drawable one | 0.93 to 1.09 | 0.92 to 1.06 | weak drivers first left both switches off for 300 ps at slow and gave up to 1.37 |
| 2. levels from single diodes, 40 uA, 0.6 pF on each, dummy still held | 0.77 to 1.26 | 0.71 to 1.82 | the drivers return about 25 uA of gate charge into each level, which moved vglp up and vghn down by 0.15 V and starved both sources |
| 3. two wide diodes in series, 60 and 40 uA, 2 pF on dummy | 0.86 to 1.03 | 0.74 to 1.06 | levels still moved by 0.07 and 0.11 V at slow |
| 4. the same at 150 and 125 uA | 0.92 to 1.00 | 0.86 to 1.02 | pump bench; static error 30.8 / 70.1 / 32.7 ps (typical / slow / fast), up 7% below dn at VH at slow |
| 5. levels at 225 and 200 uA, every PMOS device on vbp 1.5 times wider at the same current, NMOS source 72 fingers | 0.91 to 1.01 | 0.89 to 0.99 | pump bench; fast 0.92 to 1.00; static error 35.5 / 45.3 / 34.3 ps, all of one sign |
| 6. as 5 with the vghn diodes at 18 um and the NMOS source at 74 fingers | 0.92 to 1.02 | 0.87 to 1.00 | pump bench, kept; fast 0.93 to 1.01; static error 16.8 / 26.8 / 21.1 ps |

In attempt 4 the levels were still the weak point. In hand runs of six cycles of ±150 ps after two zero cycles at slow (no varactor load, repeated-pulse deck), vglp settled 17 mV above its DC level and vghn 30 mV below, and the static current deck at slow put vglp at 0.34 V, which left the PMOS source 0.19 V at VH and up at 313 uA against 336 uA for dn.

- Attempt 5 raised the vglp sink to 225 uA with the same diodes, which lowers vglp to 0.29 V at slow in DC and cuts its rise under the gate charge to 11 mV. The vghn source went to 200 uA with the diodes widened to keep the density, and vghn then fell by 16 mV instead of 30 mV. Up at VH at slow rose to 326 uA. Every PMOS device on vbp (the diode, sources, trims, the vghn source and the buffer tail) was then made 1.5 times wider at the same current, which gave 335 uA. The pump bench put the static error at one sign at every corner (up ahead), and the wider vghn diodes had put vghn at 0.89 V in DC, which cost the down side at VH about 2%.
- Attempt 6 narrowed the vghn diodes to 18 um (0.92 V at typical in DC, about 14 mV more for each um narrower) and added two NMOS source fingers (74), which moves the static error by about 20 ps towards zero. The slow corner is now centred (-13.5, 6.8 and 26.8 ps at VL, vmid and VH).

The up source now has the headroom it lacked, so the mismatch at slow is dn ahead by 2 to 5% where it was up behind by 7%. The delivered ratio of the down side for short pulses at slow is what remains low (0.87 at 25 ps at VL and VH), the figure attempt 5 held at 0.89 with two fewer NMOS fingers.

The first pump bench run of attempt 6 at slow failed with "time is not strictly increasing". Two of its duty runs (VH at 50% and vmid at 40%) took steps far below a femtosecond at the reference edge at 37.05 ns, and wrdata printed seven rows with one time. The bench now keeps the first of rows that share one time, and a time that falls still fails the read.

### Repeated pulses

Charge per cycle of six cycles of ±150 ps after two zero cycles at slow, sixth against first (hand runs of the bench's transient deck, no varactor load, channel current of the output switches).

| Pump | vl up | vl dn | vmid up | vmid dn | vh up | vh dn |
|---|---|---|---|---|---|---|
| attempt 4 | 0.928 | 0.780 | 0.935 | 0.890 | 0.915 | 0.897 |
| final (attempt 6) | 0.931 | 0.810 | 0.929 | 0.915 | 0.874 | 0.925 |

Most of what is left comes from the filter, not the pump. R1 C2 is about 10 ns, so the 30 mV each pulse leaves on C2 builds up, and in the final pump out moved from 760 to 795 mV at VH and from 380 to 336 mV at VL over the six cycles. Above VH at 1.14 V the PMOS switch leaves saturation (out above vglp plus its threshold) and up falls with out. The down side now loses less at every point, and the up side at VH loses more, because vglp sits 60 mV lower than in attempt 4 and the PMOS switch leaves saturation closer to VH. The dummy node ends 3 to 63 mV from out, and with both switches of a side in saturation that offset no longer reaches psrc or nsrc, which held within 10 mV over the six cycles once the levels had settled.

## Results

Delivered charge over the DC current of its side, first pump / final pump. The final figures and the slow and fast figures of the first pump are from the pump bench (`signoff sim signoff/sarfwd.toml pump --corner C --samples 0`, schematic pump). Every figure of the first pump is at the 20 ps step the bench used then, the typical ones from a hand run of the same gain decks.

| Corner | Point | Side | 25 ps | 50 ps | 100 ps | 200 ps | 1 ns |
|---|---|---|---|---|---|---|---|
| typical | vl | up | 0.920 / 0.988 | 0.887 / 0.989 | 0.891 / 0.969 | 0.863 / 0.956 | 0.784 / 0.920 |
| typical | vl | dn | 0.916 / 0.965 | 0.909 / 0.950 | 0.917 / 0.940 | 0.918 / 0.937 | 0.794 / 0.869 |
| typical | vmid | up | 0.909 / 1.016 | 0.909 / 1.015 | 0.927 / 0.995 | 0.916 / 0.986 | 0.846 / 0.967 |
| typical | vmid | dn | 0.887 / 0.978 | 0.894 / 0.964 | 0.874 / 0.958 | 0.842 / 0.958 | 0.765 / 0.947 |
| typical | vh | up | 0.827 / 0.987 | 0.851 / 0.984 | 0.885 / 0.964 | 0.888 / 0.951 | 0.838 / 0.905 |
| typical | vh | dn | 0.745 / 0.938 | 0.750 / 0.926 | 0.725 / 0.919 | 0.694 / 0.918 | 0.678 / 0.912 |
| slow | vl | up | 0.869 / 0.939 | 0.879 / 0.942 | 0.875 / 0.931 | 0.845 / 0.912 | 0.762 / 0.873 |
| slow | vl | dn | 0.920 / 0.873 | 0.891 / 0.910 | 0.886 / 0.894 | 0.889 / 0.888 | 0.748 / 0.801 |
| slow | vmid | up | 0.926 / 1.004 | 0.933 / 1.000 | 0.942 / 0.988 | 0.940 / 0.972 | 0.851 / 0.949 |
| slow | vmid | dn | 0.908 / 0.913 | 0.896 / 0.945 | 0.888 / 0.936 | 0.873 / 0.939 | 0.775 / 0.934 |
| slow | vh | up | 0.838 / 0.989 | 0.851 / 0.978 | 0.878 / 0.964 | 0.886 / 0.947 | 0.828 / 0.915 |
| slow | vh | dn | 0.737 / 0.869 | 0.748 / 0.911 | 0.730 / 0.907 | 0.702 / 0.912 | 0.670 / 0.918 |
| fast | vl | up | 0.989 / 0.986 | 0.898 / 0.993 | 0.892 / 0.976 | 0.849 / 0.964 | 0.796 / 0.934 |
| fast | vl | dn | 0.855 / 0.972 | 0.920 / 0.958 | 0.912 / 0.949 | 0.898 / 0.948 | 0.755 / 0.878 |
| fast | vmid | up | 0.901 / 1.006 | 0.934 / 1.010 | 0.915 / 0.993 | 0.891 / 0.985 | 0.820 / 0.967 |
| fast | vmid | dn | 0.871 / 0.980 | 0.876 / 0.969 | 0.821 / 0.962 | 0.804 / 0.962 | 0.737 / 0.950 |
| fast | vh | up | 0.858 / 0.987 | 0.896 / 0.989 | 0.894 / 0.968 | 0.884 / 0.956 | 0.814 / 0.888 |
| fast | vh | dn | 0.687 / 0.953 | 0.732 / 0.940 | 0.689 / 0.930 | 0.672 / 0.927 | 0.691 / 0.910 |

| Figure (pump bench) | typical | slow | fast |
|---|---|---|---|
| static phase error, worst of VL, vmid, VH (ps) | 18.4 / 30.8 / 16.8 | 25.7 / 70.1 / 26.8 | 21.6 / 32.7 / 21.1 |
| reference spur (dBc) | -70.1 / -69.9 / -70.4 | -66.2 / -65.8 / -66.1 | -73.3 / -73.1 / -73.4 |
| up at VL (uA) | 413 / 403 / 411 | 343 / 323 / 340 | 502 / 489 / 497 |
| dn at VL (uA) | 399 / 393 / 412 | 333 / 330 / 347 | 476 / 463 / 485 |
| up at VH (uA) | 408 / 399 / 409 | 337 / 313 / 335 | 495 / 484 / 494 |
| dn at VH (uA) | 411 / 397 / 416 | 343 / 336 / 352 | 494 / 467 / 489 |
| idle pump power at vmid (mW) | 0.70 / 1.01 / 1.21 | 0.55 / 0.79 / 0.95 | 0.90 / 1.29 / 1.54 |

Each cell gives the first pump / attempt 4 / the final pump. From 25 to 200 ps the ratio now lies within 0.92 to 1.02 at typical, 0.87 to 1.00 at slow and 0.93 to 1.01 at fast, against the target of 0.95 to 1.05, and at 1 ns within 0.87 to 0.97, 0.80 to 0.95 and 0.88 to 0.97. The up side lies within 0.91 to 1.02 everywhere, and the down side sets the low end at every corner. The static error is below the first pump's at typical and fast and back to it at slow, and the levels' bias raised the idle power by 0.16 to 0.25 mW over attempt 4.

The static error at each point (VL, vmid, VH) is -16.8, -9.3 and -2.6 ps at typical, -13.5, 6.8 and 26.8 ps at slow and -21.1, -16.3 and -13.3 ps at fast. Over the 20 mismatch samples at typical (`signoff sim --samples 20 signoff/sarfwd.toml pump --corner typical`) it lies within 8.8 to 32.4 ps, the worst at sample 3, against 17.9 to 45.1 ps for attempt 4 and 13.9 to 36.3 ps for the first pump.

The sampling gaps and end margins and the preset's C1 error pass at every corner (slow: gap 1.32 ns, end margin at 60% duty 0.37 ns, C1 error 0.13 mV; typical: 1.52 ns, 0.73 ns, 0.24 mV).

The ten-cycle transistor run (`signoff sim signoff/sarfwd.toml cycles --corner C --samples 0`, every block on transistors, started with fb 50 ps late) gives the following.

| Figure (cycles bench) | typical | slow | fast |
|---|---|---|---|
| correction (mV), first pump / attempt 4 / final | - / 4.25 / 3.78 | 2.01 / 0.892 / 2.14 | - / 6.17 / 5.64 |
| phase error after ten cycles, final (ps) | 16.7 | 38.8 | 11.5 |
| count error, final | 0 | 0 | 0 |
| power, final (mW) | 12.07 | 9.43 | 15.30 |

At slow the correction is back above the first pump's, because the loop's balance there now lies near zero instead of near +50 ps.

## Open

- The down side still delivers 0.87 to 0.91 of its DC current for short pulses at slow (VL and VH), short of 0.95. The NMOS source at L 3 um keeps only about 0.25 V at nsrc, and a wider NMOS array (with its input diode, at the same current) would give it the headroom the PMOS side gained in attempt 5.
- The levels are still diodes, so they move by 11 and 16 mV under the returned gate charge and settle over about three cycles after a start. A level generator that sinks and sources the charge (a flipped voltage follower) would hold them at less bias current, but with 2 pF on the level its loop needs compensation.
- Repeated pulses that drive out beyond VH or below VL lose charge as the switches leave saturation there. The dummy buffer still slews at its 80 uA tails during a pulse and was left as it is, because its offset from out no longer reaches the source nodes.
- The 1 ns points are printed but not held to the band.
