# Varactors in the extracted core

The varactors are sg13_lv_nmos with rfmode=1 in the schematic, drawn with the kit's rfnmos cell (doc/notes/core-varactor-card.md). Magic does not pass rfmode: a plain nmos cell and an rfnmos cell (both w=3u, l=0.5u, ng=2) come out of Magic the same way, as plain sg13_lv_nmos, one line for each finger and without ng or rfmode:

```
X0 ... sg13_lv_nmos ad=0.285p pd=1.88u as=0.5175p ps=3.69u w=1.5u l=0.5u
```

In the netlist that signoff writes after the match (the extracted core), each varactor finger keeps this form and carries rfmode=1 from its schematic device, whichever cell is drawn. Signoff's LVS therefore cannot tell the two cells apart, and `make klvs` checks the drawn cell with the kit's KLayout LVS, which maps an rfnmos cell to rfmode=1 and a plain one to rfmode=0.

```
X24 vtune gate0_p vtune vss sg13_lv_nmos ad=5.175e-13 as=0 l=5e-07 pd=3.69e-06 pre_layout=0 ps=0 rfmode=1 w=1.5e-06 m=1
```

A slice of w=3u ng=2 in the schematic is therefore simulated as two devices of w=1.5u with ng=1. Magic also puts the source area of the whole vtune net on one varactor finger (9.66 pm², 79 um of edge) and gives the other fingers none, so the total junction on vtune is kept but not its split between the slices.

The kit's MOS subcircuit recomputes both as and ad from w and ng when as is at most 1e-50. With as=0 on eleven varactor fingers the simulated junction on vtune was about 29 pm² in place of the 19 pm² extracted from the plain cells, and 25.3 in place of 16.1 pm² from the rfnmos cells. layout/merge_fingers.py now writes a zero source area as 1e-24 m², which the subcircuit takes as given, so every finger keeps the areas that Magic wrote (tests/test_merge_fingers.py).
