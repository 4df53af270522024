# Model misses the array header's droop

## Symptom

The first cut of the model and its column deck fed VDDP and VDDA straight from the supply.
At slow they agreed within 0.5% (2.50 and 2.49 ns), but both were 7% faster than the read
access bench (2.67 ns). The column deck with the sleep block in place read 2.70 ns.

## Cause

On a read of 0xFFFF all 16 read inverters charge their bitlines from VDDA through the array
header at once. The rail droops and the rising bitline slows (1.03 ns without the header and
1.20 ns with it, at slow).

## Fix

The column deck now runs on the sleep block, as the macro does. The path deck, which holds
one column, runs on a copy of the sleep block whose array header and clamp keep 1/16 of
their width, and its VDDA carries 1/16 of the array rail's capacitance, which the loads deck
measures. The periphery header stays whole, because the decoder on it is whole.
