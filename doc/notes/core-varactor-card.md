# The varactors' cell and their card

The varactors are simulated with the RF card of sg13_lv_nmos (rfmode=1), but they were drawn with the kit's plain nmos cell, which the kit's LVS maps to rfmode=0. On one slice (w=3u l=0.5u ng=2, gate at 0.85 V, tt) the RF card gives 34% more maximum and 39% more tunable capacitance than the plain one. Signoff's LVS could not see this, because Magic does not extract rfmode and signoff copies rfmode=1 from the schematic onto the drawn device.

We ran the vco bench on the extraction both ways:

- the plain cell kept and simulated with rfmode=0 in the schematic and the extraction (as drawn at 7989517, fixed capacitor 148 fF, no route load),
- the varactors drawn with the kit's rfnmos cell at rfmode=1, with the tank's route load (doc/notes/core-tank-route.md), the bank scaled by 6% and the fixed capacitor at 136 fF.

## Figures

Every figure is from the extracted core (make pex) with the schematic bias, buffer and dividers, `signoff sim signoff/sarfwd.toml vco --corner CORNER` for the vco rows and Kvco, and `signoff sim signoff/vco_core.toml core --corner CORNER` for the range margin. Kvco is the chord from VL to VH of the band named, and at the lock code the chord of the half window that holds 6.0 GHz.

| Figure | Plain cell, rfmode=0 | rfnmos cell, rfmode=1 |
|---|---|---|
| Kvco at the lock code, typical (MHz/V) | 129.2 (code 13) | 148.2 (code 13) |
| Kvco at the lock code, slow (MHz/V) | 134.5 (code 9) | 157.7 (code 9) |
| Kvco at the lock code, fast (MHz/V) | 131.5 (code 19) | 150.1 (code 18) |
| Kvco at code 0, typical / slow / fast (MHz/V) | 162.8 / 158.7 / 159.8 | 187.0 / 185.3 / 182.6 |
| Kvco at code 31, typical / slow / fast (MHz/V) | 106.3 / 101.6 / 109.8 | 123.0 / 117.4 / 125.0 |
| range, typical (GHz) | 5.507 to 6.460 | 5.465 to 6.489 |
| range, slow (GHz) | 5.334 to 6.331 | 5.296 to 6.370 |
| range, fast (GHz) | 5.681 to 6.568 | 5.635 to 6.586 |
| core_range_margin, typical / slow / fast (%) | 5.03 / 2.93 / 2.86 | 5.51 / 3.57 / 3.61 |
| band_overlap, typical / slow / fast (%) | 61.1 / 45.1 / 66.5 | 81.1 / 59.9 / 90.5 |
| output_swing, typical / slow / fast (mV) | 534.5 / 412.6 / 640.3 | 533.3 / 407.0 / 638.1 |
| device_stress, typical / slow / fast (V) | 1.269 / 1.207 / 1.329 | 1.252 / 1.191 / 1.309 |

With rfmode=0 Kvco is 12 to 15% lower at the lock code and 12 to 14% lower at codes 0 and 31 than with the rfnmos cell, the range margin misses the 3% stretch row at slow and fast, and the stress at fast is 1.329 V, above the 1.32 V row. The margin lost at slow (the top of the range) and at fast (the bottom) is the tuning range itself, so the fixed capacitor cannot restore both.

The two columns differ also in the route load, the bank and the fixed capacitor, so their Kvco ratio is not the card's alone. The rfnmos cell was not run without those changes.

## Choice

We draw the varactors with the kit's rfnmos cell. It keeps the card and the Kvco that the loop was designed on, every vco row is met at every corner, and the margin is back above 3% after re-centring. The plain cell at rfmode=0 would have needed larger varactors or a larger bank, a new Kvco for the loop and a lower gate bias at fast for the stress.

## Drawing

- Each slice is the kit's rfnmos cell (gate ring, ptap guard ring and Metal2 on the source and drain rows). The gate ring is reached on its top bar by a stack to Metal5, which runs to the coupling capacitor, and by Metal2 to the bias resistor. The three rows reach vtune through Metal2 stubs and the Metal3 line at 34 um. The guard ring is tied to the vss tap strip.
- layout/vco_core.py strips the kit cells' texts, but keeps the rfnmos text, because the kit's LVS finds an RF MOS by a ptap ring that touches that text.
- The kit's LVS takes the hole of any closed ptap ring as part of that marker. The substrate ring round the core was closed, so its hole held the rfnmos texts and every nmos of the core came out as rfmode=1. Its diffusion is now broken for 1 um along the bottom edge, while its Metal1 still goes round.
- `make klvs` runs the kit's LVS (run_lvs.py, deep mode, netlist only) on the core and compares the rfmode of every MOS finger class with the schematic: 12 varactor fingers at rfmode=1 and 172 other fingers at rfmode=0, equal to the schematic. It takes about 12 CPU s and runs in CI after `make gds pex`.

## Re-centring

With the rfnmos cell and the route load the core bench gave range_margin_pct of 3.94, 1.89 and 3.79 at typical, slow and fast (fixed capacitor 148 fF). The slow top and the fast bottom add up to 5.68%, so no fixed capacitor alone could give 3% at both. The bank's capacitors were scaled by 6% in area (bit 0 2.77 um, bit 1 3.82, bit 2 5.34, bit 3 7.50, bit 4 units 2.555), which gave 3.20 at slow and 3.84 at fast with 139 fF. With 141 fF it was 2.83 and 4.07, and with 136 fF (9.49 um) it is 5.51, 3.57 and 3.61.
