.subckt lpf vdd vss in c1 vmid preset

* FILTER
xr1 in c1 vss rppd w=2u l=52.35u b=0 ; 6.80 kOhm, 260 Ohm/sq over 26 squares plus two 17.5 Ohm heads
xc1 c1 vss cap_cmim w=163.2u l=163.2u ; 40 pF at 1.5 fF/um2
xc2 in vss cap_cmim w=31.6u l=31.6u ; 1.5 pF

* PRESET
xinv presetb preset vdd vss sg13g2_inv_1
xnin in preset vmid vss sg13_lv_nmos w=8u l=0.13u ng=4 ; with the PMOS about 540 Ohm at vmid, 22 ns on C1, six time constants in the 32-cycle preset
xpin in presetb vmid vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; twice the NMOS for an even resistance over VL to VH
xnc1 c1 preset vmid vss sg13_lv_nmos w=8u l=0.13u ng=4
xpc1 c1 presetb vmid vdd sg13_lv_pmos w=16u l=0.13u ng=8

* WIRES
Cw_in_wire in vss 10f ; 100 um of Metal2 at 0.1 fF/um from the pump to the filter
Cw_c1_top_wire c1 vss 4f ; 40 um from the top plate of C1 to R1

.ends lpf
