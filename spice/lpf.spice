.subckt lpf vdd vss in c1 preset

* FILTER
xr1 in c1 vss rppd w=2u l=65.37u b=0 ; 8.53 kOhm, 260 Ohm/sq over 32.7 squares plus two 17.5 Ohm heads, sets Icp*R1, which centres the bandwidth between the ss-with-bcs and ff-with-wcs crossings
xc1 c1 vss cap_cmim w=73u l=73u m=5 ; 40.0 pF in five plates within the 75 um MIM limit, 1.5 fF/um2 plus the edge term
xc2 in vss cap_cmim w=27u l=27u ; 1.1 pF, with the hold switch and its dummies about 1.65 pF on in, which keeps the filter pole far enough above the crossover for 52 deg at slow

* PRESET DIVIDER
* Two equal resistors from VDD to ground set C1 to VDD/2, with their switches at the rails
* where they have the full supply as gate drive. A switch at vmid would have only about
* 0.15 V of overdrive. The node in follows C1 through R1 in about 10 ns.
xinvpreset presetb preset vdd vss sg13g2_inv_2 ; drives 100 fF of PMOS gate, preset timing is not critical
xbufpreset preset_on presetb vdd vss sg13g2_inv_2
xptop top presetb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32 ; about 31 Ohm in triode at Vsg 1.2, 89 uA/um at Vds 0.2, tables/gmid_pmos.csv
xrtop top c1 vss rppd w=4u l=11.77u b=0 ; 780 Ohm, with the switches 405 Ohm Thevenin, 16 ns on C1, 0.74 mA only in preset
xrbot c1 bottom vss rppd w=4u l=11.77u b=0 ; matched to xrtop, 0.19 mA/um
xnbot bottom preset_on vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ; about 28 Ohm, 219 uA/um at Vds 0.2, tables/gmid_nmos.csv, 3:8 to the PMOS for equal legs

* WIRES
Cw_in_wire in vss 10f ; 100 um of Metal2 at 0.1 fF/um from the pump to the filter
Cw_c1_top_wire c1 vss 4f ; 40 um from the top plate of C1 to R1
Cw_divider_wire c1 vss 6f ; 60 um from the divider to C1

.ends lpf
