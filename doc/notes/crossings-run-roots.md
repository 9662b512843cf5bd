# Crossings: two benches in one run folder

## What failed

`make crossings` on the design of commit 7512e5d stopped the pump bench at ss, 1.14 V and -40 °C with "measure up_vl missing or failed", although the currents deck's log in build/crossings/slow_cold/pump held up_vl when read afterwards.

## Cause

The runner gave every bench of a crossing the same run root, build/crossings/CROSSING, and runs two benches at a time, the model and pump benches of one crossing side by side. A bench writes the decks of the fixtures it imports in a folder named for the fixture, so the model bench's pump fit wrote its currents deck and log into CROSSING/pump while the pump bench used the same names there. The pump bench read the log while the model bench's run rewrote it. Under signoff every bench has its own SIGNOFF_DIR, so only the crossings runner shared a folder.

## Fix

Each bench of a crossing now has a run root of its own, build/crossings/CROSSING/BENCH, with its fixtures' folders below it (tests/test_crossings.py checks that the roots differ). Every crossing was rerun after the fix, and doc/crossings.md comes from that run.
