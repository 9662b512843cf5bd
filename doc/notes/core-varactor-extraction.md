# Varactors in the extracted core

The varactors are sg13_lv_nmos with rfmode=1 in the schematic. Magic does not pass rfmode, so we extracted a test cell with one plain nmos PCell and one rfnmos PCell (both w=3u, l=0.5u, ng=2) before drawing them. Both came out of Magic the same way, as plain sg13_lv_nmos, one line for each finger and without ng or rfmode:

```
X0 ... sg13_lv_nmos ad=0.285p pd=1.88u as=0.5175p ps=3.69u w=1.5u l=0.5u
```

The rfnmos PCell adds only its gate ring and guard ring, so the core uses the plain nmos PCell.

In the netlist that signoff writes after the match (the extracted core), each varactor finger keeps this form and carries rfmode=1 from its schematic device:

```
X43 vtune gate0_p vtune vss sg13_lv_nmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.5u pre_layout=0 rfmode=1
```

A slice of w=3u ng=2 in the schematic is therefore simulated as two devices of w=1.5u with ng=1. Magic also puts the source area of the whole vtune net (12.96 pm², 129 um of edge) on one varactor finger and gives the other fingers none, so the total junction on vtune is kept but not its split between the slices.
