# Sizing tables

We size every hand-written block from these tables. They are generated from the kit models at the typical corner (mos_tt, 27 °C) by `make tables`, which runs `tables/generate.py` with two ngspice processes in build/tables/. The first line of each CSV is a comment naming the generator and the conditions, and the second line holds the column names.

## gm/ID tables

`gmid_nmos.csv` and `gmid_pmos.csv` hold one sg13_lv device of W = 1 µm with ng = 1, source and bulk tied, at L of 0.13, 0.2, 0.3, 0.5 and 1.0 µm, |Vds| of 0.2, 0.4 and 0.6 V, and |Vgs| from 0.1 to 1.2 V in 25 mV steps. Every value is a magnitude, so the PMOS table reads the same way as the NMOS one.

| Column | Unit | Meaning |
|---|---|---|
| l_um | µm | drawn length |
| vgs, vds | V | gate and drain voltage against the source |
| id_per_um | A/µm | drain current per µm of width |
| gm_id | 1/V | gm / Id |
| gds_per_um | S/µm | output conductance per µm |
| ft_ghz | GHz | gm / (2π cgg) |
| cgg_ff_per_um | fF/µm | total gate capacitance per µm |
| vth | V | threshold reported by the model at that bias |

The values gm, gds, cgg and vth are the PSP operating-point quantities of the OSDI instance inside the kit's subcircuit, read during the DC sweep (no finite differences). PSP reports cgg without the overlap and fringe capacitance, so the tables add its cgsol and cgdol. With that sum, ft_ghz agrees with the model's own unity-gain frequency (fug).

To size a device, pick the row for the wanted gm/ID, L and Vds, then divide the wanted current by id_per_um to get W. Width scales the current, gds and cgg linearly to first order, while narrow devices and devices with many fingers differ somewhat from the table. Note that the NMOS has a reverse short-channel effect, so at L = 1.0 µm its threshold is about 0.20 V lower than at 0.13 µm.

Cite a row in a size comment as, for example, "gm/ID 12 at L 0.13, tables/gmid_nmos.csv".

## Delay table

`delay.csv` holds kit cells at VDD = 1.2 V with loads of 2, 5, 10 and 20 fF to ground. Each cell input is driven by its own sg13g2_inv_1 with 3 fF of wire load, fed by a ramp of 50 ps (10 to 90%). The edge then reaching the input is 33 to 58 ps for the single-stage cells and the flip-flop, 55 to 76 ps for inv_2 and 80 to 109 ps for inv_4, whose larger input capacitance loads the shaping inverter more.

| Column | Meaning |
|---|---|
| cell, arc | kit cell and timing arc (A_to_Y, A_to_X, CLK_to_Q, RESET_B_to_Q) |
| load_ff | load capacitance in fF |
| tpd_rise_ps, tpd_fall_ps | 50% input to 50% output for a rising and a falling output |
| slew_rise_ps, slew_fall_ps | 10 to 90% transition time of the output |

The second input of nand2 and and2 is held high. The flip-flop's D is set up 1 ns before the rising clock edge. RESET_B only drives Q low, so the rise columns of that arc are empty.
