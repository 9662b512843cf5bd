# Lean pump: a brace expression inside a B source

## What failed

The first logic run with cp_lean swung vtune to -15 V during Acquire. With up and dn both low, the pump still sank 250 µA, the full pump current.

## Cause

The pump's expression held `- {1 + mismatch} * V(dn, vss) * ...`. ngspice put the value of the brace into the B source's text without parentheses, so it read `- 1 + 0 * V(dn, vss) * ...`, a constant down current.

## Fix

Inside B sources the parameters are written bare and in parentheses, `(1 + mismatch)`, as cp_behav already did. An .op check of cp_lean gives 0 A with up and dn low and 300 µA with up high.
