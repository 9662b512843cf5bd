# Pump delivered charge

## Mechanism

The loop gain of the pump is the charge it delivers per unit of phase error, and in the first current-steering pump that charge was 0.67 to 0.99 of the DC current of its side. Two effects took it away.

- While only one switch points at out, the whole pump current runs through the dummy branch. The dummy buffer's 80 uA tails cannot carry it, so the 0.25 pF dummy node slewed by about 1 mV/ps. The idle source node rides with dummy through its switch in triode, and when the late switch joins it is recharged from out, against the pulse.
- The on-switch itself sat in triode, so psrc or nsrc followed out while out moved by about 55 mV in a 200 ps pulse on C2. The source node's charge for that step came from the pulse and went to dummy afterwards.

The pump bench now measures the ratio (`charge_gain_*`), as the channel current of the two output switches integrated over each reference period. Each offset cycle is taken against the zero-offset cycle before it, in one gain run a point (0, 0, -25, 0, 25, ... -1000, 0, 0, 1000 ps, 88 ns), at a 10 ps step. At 20 ps the 25 ps points moved by up to 4% from edge timing and charge error, and at 10 ps they lie within 0.6% of a 5 ps run. A probe at the output over one cycle would read about 2.5% low because out has not relaxed through R1 by the end of the cycle.

## Fix

The switches now conduct in saturation. Their gates are driven from inside the pump, the PMOS switches between vdd and vglp and the NMOS switches between vss and vghn, which keeps psrc and nsrc about 0.26 V inside their supply rails whichever switch conducts and wherever out and dummy sit. vglp and vghn each come from two wide diodes in series. Each driver turns its switch on faster than off, so the two switches of a side overlap and the source nodes never float at a switch-over. The dummy capacitor grows to 2 pF, so dummy itself moves by about 40 mV in a 200 ps pulse and the dummy switches stay in saturation.

doc/plots/pump_delivered_charge.png shows dummy minus out, and the movement of psrc and nsrc, in the ±200 ps cycles at vmid and typical, before and after (schematic, the gain deck at vmid with the source nodes and dummy written as well). Dummy minus out peaks at 224 mV and -167 mV before and at 98 mV and -66 mV after, most of it now the step of out on C2. psrc moved by up to 150 mV at each switch-over before and now by about 25 mV. nsrc still swings by up to 95 mV for about 100 ps at each switch-over, and the down side keeps the larger loss.

## Attempts

Ratios from 25 to 200 ps either way at VL, vmid and VH (schematic, hand runs of the gain decks at a 20 ps step unless stated).

| Attempt | typical | slow | Notes |
|---|---|---|---|
| first pump (pump bench, signoff runs, typical at a hand run) | 0.69 to 0.93 | 0.70 to 0.94 | fast 0.67 to 0.99, down side at VH worst |
| 1. switch gates at ideal levels (0.3 V and 0.85 V), dummy held still by a capacitor far beyond a drawable one | 0.93 to 1.09 | 0.92 to 1.06 | weak drivers first left both switches off for 300 ps at slow and gave up to 1.37 |
| 2. levels from single diodes, 40 uA, 0.6 pF on each, dummy still held | 0.77 to 1.26 | 0.71 to 1.82 | the drivers return about 25 uA of gate charge into each level, which moved vglp up and vghn down by 0.15 V and starved both sources |
| 3. two wide diodes in series, 60 and 40 uA, 2 pF on dummy | 0.86 to 1.03 | 0.74 to 1.06 | levels still moved by 0.07 and 0.11 V at slow |
| 4. the same at 150 and 125 uA | 0.92 to 1.00 | 0.86 to 1.01 | kept, see the results |

## Results

Delivered charge over the DC current of its side, before / after. The after figures and the slow and fast before figures are from the pump bench (`signoff sim signoff/sarfwd.toml pump --corner C`, schematic pump). Every before figure is at the 20 ps step the bench used then, the typical ones from a hand run of the same gain decks.

| Corner | Point | Side | 25 ps | 50 ps | 100 ps | 200 ps | 1 ns |
|---|---|---|---|---|---|---|---|
| typical | vl | up | 0.920 / 0.976 | 0.887 / 0.983 | 0.891 / 0.968 | 0.863 / 0.958 | 0.784 / 0.925 |
| typical | vl | dn | 0.916 / 0.968 | 0.909 / 0.959 | 0.917 / 0.947 | 0.918 / 0.944 | 0.794 / 0.892 |
| typical | vmid | up | 0.909 / 0.999 | 0.909 / 1.001 | 0.927 / 0.985 | 0.916 / 0.977 | 0.846 / 0.963 |
| typical | vmid | dn | 0.887 / 0.977 | 0.894 / 0.968 | 0.874 / 0.959 | 0.842 / 0.958 | 0.765 / 0.947 |
| typical | vh | up | 0.827 / 0.979 | 0.851 / 0.977 | 0.885 / 0.958 | 0.888 / 0.947 | 0.838 / 0.893 |
| typical | vh | dn | 0.745 / 0.946 | 0.750 / 0.936 | 0.725 / 0.927 | 0.694 / 0.924 | 0.678 / 0.914 |
| slow | vl | up | 0.869 / 0.946 | 0.879 / 0.922 | 0.875 / 0.906 | 0.845 / 0.886 | 0.762 / 0.848 |
| slow | vl | dn | 0.920 / 0.856 | 0.891 / 0.888 | 0.886 / 0.875 | 0.889 / 0.867 | 0.748 / 0.784 |
| slow | vmid | up | 0.926 / 1.007 | 0.933 / 0.981 | 0.942 / 0.965 | 0.940 / 0.948 | 0.851 / 0.921 |
| slow | vmid | dn | 0.908 / 0.907 | 0.896 / 0.925 | 0.888 / 0.920 | 0.873 / 0.923 | 0.775 / 0.918 |
| slow | vh | up | 0.838 / 1.018 | 0.851 / 0.982 | 0.878 / 0.960 | 0.886 / 0.940 | 0.828 / 0.914 |
| slow | vh | dn | 0.737 / 0.880 | 0.748 / 0.904 | 0.730 / 0.908 | 0.702 / 0.914 | 0.670 / 0.923 |
| fast | vl | up | 0.989 / 0.983 | 0.898 / 0.985 | 0.892 / 0.974 | 0.849 / 0.965 | 0.796 / 0.937 |
| fast | vl | dn | 0.855 / 0.981 | 0.920 / 0.966 | 0.912 / 0.956 | 0.898 / 0.955 | 0.755 / 0.902 |
| fast | vmid | up | 0.901 / 0.998 | 0.934 / 0.997 | 0.915 / 0.985 | 0.891 / 0.980 | 0.820 / 0.968 |
| fast | vmid | dn | 0.871 / 0.986 | 0.876 / 0.975 | 0.821 / 0.966 | 0.804 / 0.965 | 0.737 / 0.951 |
| fast | vh | up | 0.858 / 0.984 | 0.896 / 0.981 | 0.894 / 0.965 | 0.884 / 0.955 | 0.814 / 0.873 |
| fast | vh | dn | 0.687 / 0.964 | 0.732 / 0.951 | 0.689 / 0.939 | 0.672 / 0.936 | 0.691 / 0.910 |

From 25 to 200 ps the ratio now lies within 0.92 to 1.00 at typical, 0.86 to 1.02 at slow and 0.94 to 1.00 at fast, against the target of 0.95 to 1.05. The down side is still the low one, at VH at typical and fast and at VL at slow. Across the corners the levels moved the static error and raised the supply power.

| Figure (pump bench) | typical before / after | slow before / after | fast before / after |
|---|---|---|---|
| static phase error, worst of VL, vmid, VH (ps) | 18.4 / 30.8 | 25.7 / 70.1 | 21.6 / 32.7 |
| reference spur (dBc) | -70.1 / -69.9 | -66.2 / -65.8 | -73.3 / -73.1 |
| up at VL (uA) | 413 / 403 | 343 / 323 | 502 / 489 |
| dn at VL (uA) | 399 / 393 | 333 / 330 | 476 / 463 |
| up at VH (uA) | 408 / 399 | 337 / 313 | 495 / 484 |
| dn at VH (uA) | 411 / 397 | 343 / 336 | 494 / 467 |
| idle pump power at vmid (mW) | 0.70 / 1.01 | 0.55 / 0.79 | 0.90 / 1.29 |

The slow corner loses about 20 uA of up current, because vglp rises by about 0.07 V under the returned gate charge and leaves the PMOS source 0.15 to 0.2 V. That mismatch of 7% is what doubles the static error there. The sampling gaps and end margins moved by at most 0.02 ns and the preset's C1 error by at most 0.09 mV.

## Open

The levels still move with the gate charge the drivers return into them, and that shift sets the remaining loss, mostly on the down side and at slow. A level generator that sinks and sources the gate charge (a class-AB follower) or drivers that take it from the rails would remove it. The 1 ns points are printed but not held to the band.
