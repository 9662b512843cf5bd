.subckt cp vdd vss up upb dn dnb out ib trim0 trim1 en

* CONTROL INVERTERS
xinven enb en vdd vss sg13g2_inv_1
xinvtrim0 trim0b trim0 vdd vss sg13g2_inv_1
xinvtrim1 trim1b trim1 vdd vss sg13g2_inv_1

* INPUT MIRROR
* The source arrays use L 3 um (NMOS) and 2 um (PMOS), beyond the tables' longest L of 1 um.
* Our own sweep puts the NMOS drain current 6% apart between Vds 0.35 and 0.75 V at L 3 um,
* against 10% at L 1 um, and that spread is what sets the mismatch at VL and VH.
xndiode ib ib vss vss sg13_lv_nmos w=10u l=3u ng=5 ; 5 fingers of 2 um at 5 uA, Vgs about 0.43 V
xnenpass ib en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; carries no current, any size passes vbn
xnenpull vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS REFERENCE
xnref vbp vbn vss vss sg13_lv_nmos w=11.7u l=3u ng=6 ; 30 uA, fingers 2.5% narrow so that up equals dn at vmid
xpdiode vbp vbp vdd vdd sg13_lv_pmos w=36u l=2u ng=9 ; 9 fingers of 4 um at 3.3 uA, Vsg about 0.56 V
xpenpull vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* TRIM GATES
* Trim is static, so the extra source units are switched at their gates and keep the same
* drain node and drain voltage as the base array.
xntrim0pass vbn trim0 vbn0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xntrim0pull vbn0 trim0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xntrim1pass vbn trim1 vbn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xntrim1pull vbn1 trim1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xptrim0pass vbp trim0b vbp0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xptrim0pull vbp0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xptrim1pass vbp trim1b vbp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xptrim1pull vbp1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* CURRENT SOURCES
* Every current in this file is given at 25 uA into ib. The bias block gives 21.3 uA at typical,
* so the pump runs at 0.85 of them, about 350 uA untrimmed.
* The sources are single long devices, not cascodes, because at 1.14 V and VH only about
* 0.35 V is left across the PMOS source once its switch has dropped its share.
xnsink nsrc vbn vss vss sg13_lv_nmos w=148u l=3u ng=74 ; 74 fingers, 370 uA, four more than the PMOS side to centre the static error, about 410 uA with trim1
xnsink0 nsrc vbn0 vss vss sg13_lv_nmos w=12u l=3u ng=6 ; 6 fingers, 30 uA on trim0
xnsink1 nsrc vbn1 vss vss sg13_lv_nmos w=24u l=3u ng=12 ; 12 fingers, 60 uA on trim1
xpsource psrc vbp vdd vdd sg13_lv_pmos w=420u l=2u ng=105 ; 105 fingers, 350 uA, 1.5 times the width of the first pump for 0.2 V of Vsd at slow
xpsource0 psrc vbp0 vdd vdd sg13_lv_pmos w=36u l=2u ng=9 ; 30 uA on trim0
xpsource1 psrc vbp1 vdd vdd sg13_lv_pmos w=72u l=2u ng=18 ; 60 uA on trim1

* GATE LEVELS
* The switches conduct in saturation, so psrc and nsrc hold still while out and dummy move and a
* switch-over takes no charge from out. Their on-level gates sit at vglp and vghn, about 0.26 V
* inside each source's own drain. Each level is two wide diodes in series. Their bias is set so
* that the gate charge the drivers return every cycle moves the level by less than 20 mV.
xpglpupper vglp_mid vglp_mid vdd vdd sg13_lv_pmos w=400u l=0.5u ng=50 ; 8 um fingers, vglp 0.29 V at slow in DC
xpglplower vglp vglp vglp_mid vdd sg13_lv_pmos w=400u l=0.5u ng=50
xnglpsink vglp vbn vss vss sg13_lv_nmos w=90u l=3u ng=45 ; 45 fingers, 225 uA, 11 mV rise under the returned charge at slow
xcglp vglp vss cap_cmim w=36u l=36u ; 2 pF, 18 mV step for the 36 fC of one switch gate
xnghnlower vghn_mid vghn_mid vss vss sg13_lv_nmos w=18u l=0.5u ng=2 ; vghn 0.92 V at typical in DC, about 14 mV lower for each um wider
xnghnupper vghn vghn vghn_mid vss sg13_lv_nmos w=18u l=0.5u ng=2
xpghnsource vghn vbp vdd vdd sg13_lv_pmos w=240u l=2u ng=60 ; 60 fingers, 200 uA
xcghn vghn vss cap_cmim w=36u l=36u

* GATE DRIVERS
* Each driver turns its switch on faster than off, so the two switches of a side overlap and
* psrc and nsrc never float while up and upb or dn and dnb cross.
xpdriveout gate_up_out up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndriveout gate_up_out up vglp vss sg13_lv_nmos w=6u l=0.13u ng=1 ; pulls 55 fF of switch gate to vglp in about 40 ps
xpdrivedummy gate_up_dummy upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xndrivedummy gate_up_dummy upb vglp vss sg13_lv_nmos w=6u l=0.13u ng=1
xpdrivedn gate_dn_out dnb vghn vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; about 0.9 V of drive from vghn
xndrivedn gate_dn_out dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdrivedndummy gate_dn_dummy dn vghn vdd sg13_lv_pmos w=8u l=0.13u ng=1
xndrivedndummy gate_dn_dummy dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* STEERING SWITCHES
xpupout psrc gate_up_out out vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; 8.5 uA/um, gm/ID 10 at L 0.13, tables/gmid_pmos.csv
xpupdummy psrc gate_up_dummy dummy vdd sg13_lv_pmos w=48u l=0.13u ng=24
xndnout nsrc gate_dn_out out vss sg13_lv_nmos w=24u l=0.13u ng=12 ; 17 uA/um, gm/ID 10 at L 0.13, tables/gmid_nmos.csv
xndndummy nsrc gate_dn_dummy dummy vss sg13_lv_nmos w=24u l=0.13u ng=12

* DUMMY BUFFER
* Two five-transistor amplifiers, NMOS-input and PMOS-input, drive the dummy node in parallel,
* because neither input pair alone reaches both VL and VH at 1.14 V. Their 80 uA tails let the
* buffer sink the few percent of mismatch current within about 15 mV.
xntail ntail vbn vss vss sg13_lv_nmos w=32u l=3u ng=16 ; 16 fingers, 80 uA
xnin1 nload out ntail vss sg13_lv_nmos w=16u l=0.5u ng=8 ; 2.5 uA/um, gm/ID 16 at L 0.5, tables/gmid_nmos.csv
xnin2 dummy dummy ntail vss sg13_lv_nmos w=16u l=0.5u ng=8
xpload1 nload nload vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; 5 uA/um, gm/ID 7.7 at L 0.5, tables/gmid_pmos.csv
xpload2 dummy nload vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xptail ptail vbp vdd vdd sg13_lv_pmos w=96u l=2u ng=24 ; 24 fingers, 80 uA
xpin1 pload out ptail vdd sg13_lv_pmos w=32u l=0.5u ng=16 ; 1.25 uA/um, gm/ID 13 at L 0.5, tables/gmid_pmos.csv
xpin2 dummy dummy ptail vdd sg13_lv_pmos w=32u l=0.5u ng=16
xnload1 pload pload vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 10 uA/um, gm/ID 10 at L 0.5, tables/gmid_nmos.csv
xnload2 dummy pload vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xcdummy dummy vss cap_cmim w=36.5u l=36.5u ; 2 pF, moves 40 mV in a 200 ps pulse while one switch points at dummy

* OUTPUT FLOOR
* A loop driven below its band holds dn on, and the output would fall to ground, where the top
* varactor slice's oxide sees vg2 and its gate swing in full (1.41 V at ss and 1.26 V with bcs).
* While dn alone is on, a source follower holds the output near vfloor, which the stack sets at
* (VDD - Vgs)/4 with the replica's Vgs. The replica carries 1/80 of the pump's current on 1/80
* of the follower's width, so the floor follows the follower's own threshold and temperature.
* During the reset overlap and while the pump is off the follower's drain is open, so it takes no
* charge in lock.
xfloor_gate floor_on_b dn upb vdd vss sg13g2_nand2_1 ; low while dn alone is on
xfloor_switch floor_drain floor_on_b vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30 ; keeps the follower saturated at 0.4 mA
xfloor_clamp floor_drain vfloor_gate out vss sg13_lv_nmos w=80u l=0.13u ng=80 ; 80 fingers of the replica's 1 um
xfloor_top vdd vfloor_gate vss rhigh w=0.5u l=44u b=0 ; 88 squares, three times xfloor_bottom, about 5 uA
xfloor_replica vfloor_gate vfloor_gate vfloor vss sg13_lv_nmos w=1u l=0.13u ng=1
xfloor_bottom vfloor floor_foot vss rhigh w=0.5u l=14.7u b=0 ; 29 squares, the ratio holds over rhigh's spread
xfloor_enable floor_foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfloor_hold vfloor_gate vss cap_cmim w=18.2u l=18.2u ; 0.5 pF, holds the follower's gate when its drain switches

* WIRES
Cw_out_wire out vss 5f ; 50 um of Metal2 at 0.1 fF/um from the switches to the pin
Cw_vbn_wire vbn vss 4f ; 40 um gate line across the NMOS array
Cw_vbp_wire vbp vss 4f ; 40 um gate line across the PMOS array
Cw_dummy_wire dummy vss 4f ; 40 um between the switches and the buffer

.ends cp
