# Varactor slices and Kvco flatness

## What failed

The first varactor had three slices with gate biases at 0.85, 1.0 and 1.15 V (taps 17, 20 and 23 of 24), AC-coupled from the tank and equal in size. At code 16 the local Kvco read 183, 200, 221, 206 and 189 MHz/V across the window, a hump with 0.83 of the peak at VL and VH. Reweighting the three slices did not flatten it.

## Cause

We ran one slice alone at code 16 with vtune swept from 0 to 1.2 V. Its slope is a bell about 0.4 V wide at half height, because the gate swings with the tank by about 0.45 V peak on top of the device's own C-V step. Bells 0.15 V apart add up to a single broad hump, and the best weights we could fit from the measured bell left 0.72 to 0.75 of the peak at the window's edges.

The width of the bell follows the tank amplitude, and the amplitude moves by about 10% across the bands that cover 5.85 to 6.15 GHz and further across corners. We checked a two-slice arrangement (0.75 and 1.15 V) with the tail at 75, 100 and 125 uA. It was flat at 100 uA (0.88) but opened a dip at low amplitude (0.68) and a hump at high amplitude (0.71).

## Fix

- Gate biases 0.2 to 0.25 V apart, because 0.15 V adds up to the hump above. They first sat at taps 14, 19 and 24 (0.70, 0.95 and 1.20 V at 1.2 V) and now sit at taps 13, 17 and 22 (0.65, 0.85 and 1.10 V), so that the top slice's oxide stays within 1.32 V with vtune at the pump's lower limit (see the note on gate stress at the pump's limits).
- Each slice's C-V step lies about 0.32 V below its gate bias at typical (one slice run alone from 0.05 to 1.15 V at code 14). With the lower taps the top step sits near VH, so the top slice carries the most width: W 3.0, 3.3 and 5.8 um at L 0.5 um (0.9 : 1 : 1.75).
- Coupling capacitors at about 12 fF per um of varactor on the two lower slices, which keeps their gate swing near 0.75 of the tank's, and 9.3 fF per um on the top slice, which trims its swing and its stress.
- With the tail at 75, 100 and 125 uA the first arrangement held 0.87, 0.89 and 0.84 of its peak from VL to VH, so the shape no longer hangs on the amplitude.

With the present taps the whole vco bench gives, scaled by VDD/1.2, 159 to 200 MHz/V at typical, 152 to 198 at slow and 156 to 196 at fast over the covering bands. The curve of each band is a mild hump, highest near vmid, and lowest at VH at typical and slow and at VL at fast.

## Open at the fast corner

With the taps moved, three codes run at the fast corner (ff, 1.26 V, -40 C) gave a tank amplitude of 0.81 V at code 16 against 0.65 V at typical, and Kvco at VL fell to 141 MHz/V (174 to 197 MHz/V over the rest of the window). The tail follows VDD over an rppd resistor and is 2.27 mA there, so the bells widen and the low slice spills below VL. At the slow corner (0.51 V at code 12) the window stays within 183 to 205 MHz/V. An amplitude that moves less over the corners, or a smaller gate swing per slice, would close this. The tail's own reference, in the note on Kvco over the corners, has since narrowed it.
