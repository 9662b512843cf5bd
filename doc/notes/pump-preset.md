# Presetting the pump bench

## What failed

Before spice/bias.spice was usable, the first charge-balance deck used a stand-in for the bias block built from controlled sources, and it set the filter and hold nodes with `.ic v(in)=... v(c1)=... v(vtune)=...`. ngspice 45 ended with a segmentation fault (exit 139) after writing its data, and the nodes started at the operating point (0.66 V on in and c1, 0.55 V on vtune) instead of the values asked for. The crash went away when either the `.ic` line or the stand-in was removed.

## Cause

We did not find the cause inside ngspice. With the real bias block the same `.ic` line works and exits cleanly, so the crash belongs to the stand-in and `.ic` together.

## Fix

The bench does not use `.ic`. The vmid pins of lpf and sh are tied to the bias output of the point under test (vl, vmid or vh), and preset is held high through the operating point and released 0.5 ns before the first reference edge. The operating point then has in, c1 and vtune at the point through the blocks' own preset switches, which also exercises those switches. The PFD is held in reset by its enable over the same time, so that its flip-flops start cleared.
