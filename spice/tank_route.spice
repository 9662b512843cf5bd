.subckt tank_route tp tn vss

* ROUTE TO THE BUFFER AND THE FIRST DIVIDER
* Estimated until the buffer and divider are drawn beside the core. TopMetal2 4 um wide at
* 0.1 fF/um: 3.2 aF/um2 of area and 42 aF/um of edge on each side, from the kit's LEF.
Cw_tp_obuf_wire tp vss 6f ; 60 um from the core's tp spine to the output buffer
Cw_tn_obuf_wire tn vss 6f
Cw_tp_div_wire tp vss 6f ; 60 um from the core's tp spine to the first divider
Cw_tn_div_wire tn vss 6f

.ends tank_route
