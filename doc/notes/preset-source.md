# Preset source of the filter and hold node

## What failed

Preset tied C1, C2 and the hold node (about 42 pF) to vmid through transmission gates. vmid is a tap of the bias string with about 15 kOhm of source resistance, and the bias amplifier forces vmid across the reference resistor. Started from 0 V at typical, vmid fell to 0.11 V, the tail mirror gave 34 of 100 uA, and C1 ended a 128 ns preset at 0.11 V instead of 0.60 V. The time constant was about 0.65 us, not the 22 ns that the gates alone would give.

## Cause

The preset charge came out of the bias reference. The gates were also weak where they ended up, because at vmid both devices have only about 0.15 V of overdrive.

## Fix

Each of lpf and sh now holds its own divider of two equal rppd resistors from VDD to ground, and the divider's midpoint is the preset node itself (C1 in lpf, the hold node in sh). The switches sit at the rails, a PMOS between VDD and the upper resistor and an NMOS between the lower resistor and ground, so each has the full supply as gate drive and the divider draws current only while preset is asserted. The vmid pins of both blocks are gone.

| Block | Resistors | Switches | Thevenin | Current in preset |
|---|---|---|---|---|
| lpf | 2 x 780 Ohm, w 4 um | PMOS 64 um, NMOS 24 um | about 405 Ohm, 16 ns on C1 | 0.74 mA |
| sh | 2 x 10 kOhm, w 1 um | PMOS 8 um, NMOS 3 um | about 5 kOhm, 4 ns on the hold node | 60 uA |

The node in has no preset of its own and follows C1 through R1 (about 10 ns on C2).

The divider gives VDD/2 and vmid is 12/24 of the string, so both are ratios of VDD. They differ by the string's top switch (about 1 mV low on vmid) and by the unequal on-resistance of the two rail switches, which moves with the corner. An operating point puts the filter divider 0.2 mV below vmid at typical, 0.03 mV above at slow and 1.5 mV above at fast. The 3:8 width ratio of the NMOS and PMOS switches balances them at typical. Mismatch of the two resistors (4 by 11.8 um each) adds a random part that the corner runs do not show.

After preset is released, the resistors stay on C1 and on the hold node with their far ends on the drains of the off switches. Only junction leakage flows there, and the NMOS and PMOS leakages oppose each other.

## Bias step

The pump bench runs the Bias step at every corner from 0 V and from VDD on C1, C2 and the hold node, with the bias enabled from off and preset asserted. A third run with preset low gives vmid as the bias brings it up unloaded, and the dip is the largest departure of vmid from that run.

| Corner | C1 within 10 mV of vmid | c1 - vmid at end of Bias (from 0 V, from VDD) | Tail current at end of Bias | vmid dip |
|---|---|---|---|---|
| typical | 75 ns | -0.17 mV, -0.17 mV | 100.3 uA (100%) | 3.9 mV |
| slow | 92 ns | +0.13 mV, +0.15 mV | 97.6 uA (100%) | 3.2 mV |
| fast | 63 ns | +1.55 mV, +1.55 mV | 103.9 uA (100%) | 4.5 mV |

The dip comes from vtune starting at 0 V or VDD, which couples through the varactors into the gate-bias taps of the string. The Bias step is set by the bias block's own start-up at the slow corner, where the tail mirror reaches 95% of its settled current about 205 ns after the enable. The step is therefore 64 reference cycles (256 ns), which leaves about 50 ns of margin there.
