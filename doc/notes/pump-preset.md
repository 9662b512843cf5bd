# Presetting the pump bench

## What failed

Before spice/bias.spice was usable, the first charge-balance deck used a stand-in for the bias block built from controlled sources, and it set the filter and hold nodes with `.ic v(in)=... v(c1)=... v(vtune)=...`. ngspice 45 ended with a segmentation fault (exit 139) after writing its data, and the nodes started at the operating point (0.66 V on in and c1, 0.55 V on vtune) instead of the values asked for. The crash went away when either the `.ic` line or the stand-in was removed.

## Cause

We did not find the cause inside ngspice. With the real bias block the same `.ic` line works and exits cleanly, so the crash belongs to the stand-in and `.ic` together.

## Fix

The bench first avoided `.ic` and preset the filter and hold through their vmid pins, tied to the point under test. Those pins are gone now that lpf and sh preset from dividers of their own (see the note on the preset source), so the balance and spur decks start in, c1 and vtune at the point with `.ic` and preset low. With the real bias block this exits cleanly. The PFD is still held in reset by its enable until 0.5 ns before the first reference edge, so that its flip-flops start cleared. The preset switches are exercised by the bench's preset runs instead.
