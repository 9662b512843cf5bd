# Foot of the tank spines

## What failed

The TopMetal1 spines of tp and tn first started at 35.4 um, 0.4 um above the bottom edge of the strap from the first coupling capacitor, which left a step narrower than the 1.64 um minimum width (TM1.a) at each foot.

## Fix

The spines now start at 34.0 um, below that strap, so the strap ends inside the spine.
