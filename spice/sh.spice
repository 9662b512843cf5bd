.subckt sh vdd vss in ref out preset

* SAMPLING PULSE
* The pulse is refb AND a delayed copy of ref, so it opens on the falling edge of ref and
* lasts the delay chain less one inverter. The rising edge of ref makes no pulse, because refb
* falls before the delayed copy rises.
xinvref refb ref vdd vss sg13g2_inv_1 ; 23 ps at 2 fF, tables/delay.csv
xdelay1 refd1 ref vdd vss sg13g2_dlygate4sd3_1 ; 0.36 ns in our own run, the delay cells are not in the table
xdelay2 refd2 refd1 vdd vss sg13g2_dlygate4sd2_1 ; 0.18 ns
xdelay3 refd refd2 vdd vss sg13g2_dlygate4sd1_1 ; 0.13 ns, a pulse of 0.89 ns at slow that closes 0.3 ns before the next edge at 60% duty
xgate pulseb refb refd vdd vss sg13g2_nand2_2 ; drives one inv_4, 5 fF
xinvpulse pulse pulseb vdd vss sg13g2_inv_4 ; drives the two driver paths, about 40 fF with the pass gate's load

* SWITCH DRIVERS
* Both gates are driven from pulse through paths of equal delay, so the PMOS and the NMOS are
* fully on over the same window. The sampleb path has an always-on pass gate in place of the
* sample path's first inverter, as in the PFD's output alignment.
xpresample presample_b pulse vdd vss sg13g2_inv_4 ; 45 ps into the inv_16's 30 fF, tables/delay.csv
xdrivesample sample presample_b vdd vss sg13g2_inv_16 ; 240 fF of NMOS switch and PMOS dummy gates, the kit's largest inverter
xnpass pulse_late vdd pulse vss sg13_lv_nmos w=2u l=0.13u ng=2 ; with the PMOS about 45 ps into 30 fF, the inv_4's delay
xppass pulse_late vss pulse vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice the NMOS for equal edges
xdrivesampleb sampleb pulse_late vdd vss sg13g2_inv_16 ; 240 fF of PMOS switch and NMOS dummy gates

* SAMPLING SWITCH
xns in sample out vss sg13_lv_nmos w=96u l=0.13u ng=48 ; with the PMOS at most 440 Ohm from VL to VH at ss, 1.14 V, -40 C (at vmid, both near threshold), 84% of a step in its 0.75 ns pulse
xps in sampleb out vdd sg13_lv_pmos w=192u l=0.13u ng=96 ; twice the NMOS, near the least peak resistance for the gate area

* DUMMIES
* Half-size shorted devices on each side, driven by the opposite phase, take up the channel
* charge that the switch releases when it opens. With them each phase drives 288 um of gate.
xnd_in in sampleb in vss sg13_lv_nmos w=48u l=0.13u ng=24
xpd_in in sample in vdd sg13_lv_pmos w=96u l=0.13u ng=48
xnd_out out sampleb out vss sg13_lv_nmos w=48u l=0.13u ng=24
xpd_out out sample out vdd sg13_lv_pmos w=96u l=0.13u ng=48

* HOLD CAPACITOR
xchold out vss cap_cmim w=18.2u l=18.2u ; 0.5 pF at 1.5 fF/um2

* PRESET DIVIDER
* As in lpf, two equal resistors set the hold node to VDD/2 through switches at the rails.
* The sampling pulses go on during preset, so in and out meet at nearly the same level.
xinvpreset presetb preset vdd vss sg13g2_inv_1
xptop top presetb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; about 250 Ohm in triode, 2.5% of the leg, tables/gmid_pmos.csv
xrtop top out vss rppd w=1u l=38.6u b=0 ; 10 kOhm, 5 kOhm Thevenin, about 4 ns on C_hold and the varactors, 60 uA only in preset
xrbot out bottom vss rppd w=1u l=38.6u b=0 ; matched to xrtop
xnbot bottom preset vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; about 220 Ohm, 3:8 to the PMOS as in lpf

* WIRES
Cw_out_wire out vss 6f ; 60 um of Metal2 at 0.1 fF/um to the varactors
Cw_sample_wire sample vss 8f ; 80 um from the drivers along the switch and dummies
Cw_sampleb_wire sampleb vss 8f
Cw_pulse_wire pulse vss 2f ; 20 um of Metal1 to the two driver paths

.ends sh
