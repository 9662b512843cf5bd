# Pump steering switches and the dummy buffer

## What failed

The first pump had 4 um NMOS and 12 um PMOS steering switches and a dummy buffer of two five-transistor amplifiers with 20 uA tails. In the static check (ib 25 uA, out forced, up or dn held on) it gave these figures at typical:

| out | up (uA) | dn (uA) | mismatch | dummy minus out |
|---|---|---|---|---|
| 0.40 V | 309 | 289 | 6.9% | +55 mV |
| 0.60 V | 308 | 295 | 4.5% | +28 mV |
| 0.80 V | 305 | 297 | 2.7% | +11 mV |

## Cause

- The switches dropped 0.1 to 0.37 V. With out at vmid the NMOS sink was left with 0.36 V and sat on its knee, so dn was low everywhere.
- A PMOS switch with its gate at ground and out near VL has only out plus its own drop as gate drive, so its drop grows where the PMOS source has headroom to spare. The NMOS switch behaves the same way near VH.
- The dummy node carries the difference of the two sources while neither switch points at out. At VL that is about 16 uA, and tails of 20 uA could sink it only with tens of millivolts of error. Each switch-over then moves psrc and nsrc by that error and their 0.3 to 0.4 pF dumps about 20 fC per cycle into out, worth roughly 60 ps of static error.

## Fix

- Switches of 24 um (PMOS) and 8 um (NMOS). We went to 36 um and 12 um first, then back to these because the PFD's inv_2 drivers see the switch gates (about 33 fF on up and upb).
- Buffer tails of 80 uA with input pairs four times wider. The dummy node now sits within 15 mV of out at VL and 18 mV at VH.
- The NMOS leg that feeds the PMOS diode is trimmed to 1.95 um fingers, so up and dn match at vmid.

After the fix the same check gives 302/293 uA at VL (3.1%) and 299/303 uA at VH (-1.3%). Idle pump power is 0.57 mW at 1.2 V.
