# Read path deck reads the supply node as its supply value

## Symptom

The first run of the merged read path deck at typical read every bit right, but all ten
access measures failed with "cannot evaluate right hand side of val", and the isolation and
energy figures came out as long lists of numbers in place of one value each.

## Cause

The control section took the supply value from `vdd`, set by `.csparam vdd={vdd}`. Once the
deck fed its sleep block from a node named `vdd`, the transient saved that node's waveform
as a vector of the same name, and the control section found the waveform before the
parameter. Every expression that used it became a vector.

## Fix

The decks under `benches/model/` and the read path deck set `.csparam supply={vdd}` and use
`supply` in their control sections, a name that no node carries.
