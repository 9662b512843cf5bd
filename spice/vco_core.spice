.subckt vco_core vdd vss tp tn vtune b0 b1 b2 b3 b4 ib vg0 vg1 vg2 en

* CROSS-COUPLED PAIR
Xpair_p tp tn tail vss sg13_lv_nmos w=60u l=0.13u ng=24 ; 15 uA/um, gm/ID 11 at L 0.13, Vds 0.6, tables/gmid_nmos.csv
Xpair_n tn tp tail vss sg13_lv_nmos w=60u l=0.13u ng=24

* TAIL MIRROR
Xdiode ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 25 uA/um, gm/ID 6.7 at L 0.5, tables/gmid_nmos.csv
Xtail tail tail_gate vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=18 ; x18 of the diode, 1.8 mA
Xenable_pass ib en tail_gate vss sg13_lv_nmos w=2u l=0.13u ng=1
Xenable_clamp tail_gate enable_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xenable_inverter_n enable_n en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; the kit's sg13g2_inv_1
Xenable_inverter_p enable_n en vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
Xtail_gate_cap tail_gate vss cap_cmim w=8u l=8u ; 100 fF, filters the mirror's noise behind the pass switch

* VARACTOR SLICES
* The gate biases sit at taps 13, 17 and 22 (0.65, 0.85 and 1.10 V). Each slice's C-V step lies
* about 0.32 V below its gate bias and is smeared over about 0.4 V by the gate swing, so the top
* step lands near VH and the bottom one below VL. Steps 0.15 V apart add up to a hump.
* With vtune at the pump's lower limit the top slice's oxide sees vg2 plus its gate swing, so
* vg2 is held at 1.10 V and that slice has the least coupling per um, which keeps it under
* 1.32 V at the fast corner.
Xcouple0_p tp gate0_p cap_cmim w=4.89u l=4.89u ; 37 fF, 12 fF per um of varactor keeps the gate swing near 0.75 of the tank's
Xcouple0_n tn gate0_n cap_cmim w=4.89u l=4.89u
Xgate_bias0_p gate0_p vg0 vss rppd w=0.5u l=29u ; 15 kOhm, gate settles within 1 ns, 2% of the tank's loss
Xgate_bias0_n gate0_n vg0 vss rppd w=0.5u l=29u
Xvaractor0_p vtune gate0_p vtune vss sg13_lv_nmos w=3u l=0.5u ng=2 rfmode=1 ; weights 0.9 : 1 : 1.75 from the slice sweep, top heaviest because its step sits nearest VH
Xvaractor0_n vtune gate0_n vtune vss sg13_lv_nmos w=3u l=0.5u ng=2 rfmode=1

Xcouple1_p tp gate1_p cap_cmim w=5.21u l=5.21u ; 42 fF
Xcouple1_n tn gate1_n cap_cmim w=5.21u l=5.21u
Xgate_bias1_p gate1_p vg1 vss rppd w=0.5u l=29u
Xgate_bias1_n gate1_n vg1 vss rppd w=0.5u l=29u
Xvaractor1_p vtune gate1_p vtune vss sg13_lv_nmos w=3.3u l=0.5u ng=2 rfmode=1
Xvaractor1_n vtune gate1_n vtune vss sg13_lv_nmos w=3.3u l=0.5u ng=2 rfmode=1

Xcouple2_p tp gate2_p cap_cmim w=5.95u l=5.95u ; 54 fF, 9.3 fF per um, the least of the three, for a smaller gate swing
Xcouple2_n tn gate2_n cap_cmim w=5.95u l=5.95u
Xgate_bias2_p gate2_p vg2 vss rppd w=0.5u l=29u
Xgate_bias2_n gate2_n vg2 vss rppd w=0.5u l=29u
Xvaractor2_p vtune gate2_p vtune vss sg13_lv_nmos w=5.8u l=0.5u ng=2 rfmode=1
Xvaractor2_n vtune gate2_n vtune vss sg13_lv_nmos w=5.8u l=0.5u ng=2 rfmode=1

* GATE BIAS HOLD
* The bias string's taps have about 15 kOhm of source resistance. Without these capacitors the
* gates' common-mode charge moves the taps on every vtune step and adds a 3 ns tail to the tuning.
Xvg0_hold vg0 vss cap_cmim w=18u l=18u ; 0.49 pF
Xvg1_hold vg1 vss cap_cmim w=18u l=18u
Xvg2_hold vg2 vss cap_cmim w=18u l=18u

* SWITCHED BANK
* An off bit parks its switch nodes at VDD/2 through weak PMOS devices. At 0 V they would swing
* below ground and the switch would leak, and at VDD its gate would see VDD plus the swing.
* Resistors in place of the PMOS devices add 5 fF to each node and shrink the LSB by a quarter.
* Each bit's capacitor is sized on its own because the switch's end diffusions add about 2 fF
* of off capacitance to every bit whatever its width, which would leave the low bits short.
Xpark_top vdd bank_park vss rppd w=0.5u l=96u ; 50 kOhm each, 12 uA
Xpark_bottom bank_park vss vss rppd w=0.5u l=96u
Xpark_hold bank_park vss cap_cmim w=8u l=8u ; 100 fF

Xbit0_cap_p tp bit0_p cap_cmim w=2.77u l=2.77u ; 12.0 fF, switches about 8.6 fF with the off switch in series
Xbit0_cap_n tn bit0_n cap_cmim w=2.77u l=2.77u
Xbit0_switch bit0_p b0 bit0_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ; about 700 Ohm um at Vgs 1.2, Q 30 with its caps at 6 GHz
Xbit0_ground_p bit0_p b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds the nodes at 0 V while on
Xbit0_ground_n bit0_n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit0_park_p bit0_p b0 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; about 100 kOhm at |Vgs| 0.6, recharges the MSB nodes in 20 ns
Xbit0_park_n bit0_n b0 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

Xbit1_cap_p tp bit1_p cap_cmim w=3.82u l=3.82u ; 22.5 fF
Xbit1_cap_n tn bit1_n cap_cmim w=3.82u l=3.82u
Xbit1_switch bit1_p b1 bit1_n vss sg13_lv_nmos w=8u l=0.13u ng=4
Xbit1_ground_p bit1_p b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit1_ground_n bit1_n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit1_park_p bit1_p b1 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xbit1_park_n bit1_n b1 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

Xbit2_cap_p tp bit2_p cap_cmim w=5.34u l=5.34u ; 43.6 fF
Xbit2_cap_n tn bit2_n cap_cmim w=5.34u l=5.34u
Xbit2_switch bit2_p b2 bit2_n vss sg13_lv_nmos w=16u l=0.13u ng=8
Xbit2_ground_p bit2_p b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit2_ground_n bit2_n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit2_park_p bit2_p b2 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xbit2_park_n bit2_n b2 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

Xbit3_cap_p tp bit3_p cap_cmim w=7.5u l=7.5u ; 85.6 fF
Xbit3_cap_n tn bit3_n cap_cmim w=7.5u l=7.5u
Xbit3_switch bit3_p b3 bit3_n vss sg13_lv_nmos w=32u l=0.13u ng=16
Xbit3_ground_p bit3_p b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit3_ground_n bit3_n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit3_park_p bit3_p b3 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xbit3_park_n bit3_n b3 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1

Xbit4_cap_p tp bit4_p cap_cmim w=2.555u l=2.555u m=16 ; 163 fF in units of 10.2 fF, trimmed for the extracted MIM edge, which grows with the sixteen units' perimeter
Xbit4_cap_n tn bit4_n cap_cmim w=2.555u l=2.555u m=16
Xbit4_switch bit4_p b4 bit4_n vss sg13_lv_nmos w=64u l=0.13u ng=32
Xbit4_ground_p bit4_p b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit4_ground_n bit4_n b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xbit4_park_p bit4_p b4 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xbit4_park_n bit4_n b4 bank_park vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
* FIXED CAPACITANCE
Xfixed tp tn cap_cmim w=9.49u l=9.49u ; 136 fF across the tank (273 fF a side), centres the extracted range between the slow and fast corners

.ends vco_core
