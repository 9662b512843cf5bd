# Floating resistor bodies in the extracted core

## What failed

A hand run of band code 15 on the extracted core (codes 14 to 17 at VL, vmid and VH, typical) stopped oscillating after 1 ns. vg0 climbed to 24 kV and vtune to -9.5 V, and the core drew 74 mA, with no error from ngspice. The same deck ran normally on Magic's netlist with one line a finger, and on the merged netlist with bit 4's units 0.02 um smaller or larger.

## Cause

The extraction leaves the body of every rppd resistor (the six gate-bias resistors and the two park resistors) on a node of its own. Such a node has only its capacitance to the neighbouring wires and the substrate, about 3.7 fF, and signoff holds it with 1 POhm to ground (Rfloat lines). The matrix is then nearly singular at those eight nodes, and whether a run stays finite depends on the order in which the solver takes the devices.

## Fix

Every simulation now runs with `.options rshunt=1e12`, set in [spice] of both configurations and in the hand-run header. It puts 1 TOhm from every node to ground, which held the same deck at 5928.0, 5959.1 and 5991.2 MHz, equal to the run on Magic's own netlist to 0.1 MHz. The shunts leak 1 pA per volt, which moves the hold node's 0.5 pF by 2 V/s, or 8 nV over a reference cycle.
