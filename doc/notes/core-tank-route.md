# The tank's route outside the core

When the core was drawn its estimated tank wiring (Cw_ in the schematic) was replaced by the extraction, which covers the cell alone. The route from the core's TopMetal2 landings to the output buffer and the first divider was then loaded nowhere, and spice/sarfwd.spice still said that it lay inside vco_core. Each 10 fF a side costs about 0.6% of range margin at the slow top.

The route is now one subcircuit, spice/tank_route.spice, until the buffer and divider are drawn:

| Capacitor | Node | Value | Basis |
|---|---|---|---|
| Cw_tp_obuf_wire, Cw_tn_obuf_wire | tp, tn | 6 fF each | 60 um of TopMetal2, 4 um wide, to the output buffer |
| Cw_tp_div_wire, Cw_tn_div_wire | tp, tn | 6 fF each | 60 um of TopMetal2, 4 um wide, to the first divider |

TopMetal2 4 um wide carries about 0.1 fF/um to the substrate: 3.2 aF/um² of area and 42 aF/um of edge on each side, from the kit's LEF. It is included through `[spice] include` in signoff/sarfwd.toml and signoff/vco_core.toml and in the hand runs' header, and instantiated beside the coil in spice/sarfwd.spice, in the vco and core benches' deck (benches/vco.py) and in the model fits' vtune load deck. The pump bench's balance decks hold the core with its tail off only as the load on vtune, which the route does not touch, so they leave it out. The pump bench's Kvco comes from the vco deck, which has it.

With the route and the rfnmos varactors the core bench gave 1.89% of margin at the slow top. The bank was scaled and the fixed capacitor re-centred (doc/notes/core-varactor-card.md).
