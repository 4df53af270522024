# Model leaves out the coupling between paired read bitlines

## Symptom

Odd columns of the drawn array are mirrored, so RBL(2k) and RBL(2k+1) run side by side on
Metal2 for the whole column. The whole-core read_access bench reads 20% slower when each
pair moves apart than when every bitline moves the same way, but the model's access time
matched only the second case. Single reads of a frame differed from the model's energy by up
to 15.5%, with falling bitlines underestimated and rising ones overestimated.

## Cause

The loads deck takes the RBL load with every bitline rising together, and the path deck
charged every bitline together for its energies, so the pair's coupling capacitance was never
charged in either. A bitline that rises while its pair falls charges that capacitance twice,
and a line that leaves its still pair charges it once.

## Fix

The model bench reads the pair capacitance between RBL14 and RBL15 from the extracted array
(4.73 fF) and carries it as its own term. The bitline part of each access is scaled by
(C_RBL + m C_pair) / C_RBL, with m = 2 for a pair moving apart, 1 beside a still line and 0
together, and is compared with the extracted critical column reading with its pair apart.
The read energy gains a pair term, charged (d1^2 - d1 d0) times per pair with d the
difference of the two bitlines, and every energy parameter is fitted by least squares to 14
reads of the read path deck on the extracted array, which mix rising, falling and still
bitlines with pairs apart and together.

| Figure, typ | Before | After |
|---|---|---|
| model read access, worse edge | 1.437 ns (pairs together) | 1.758 ns (pairs apart) |
| extracted critical column, worse edge | 1.419 ns (pairs together) | 1.672 ns (pairs apart) |
| model against column | 1.3% | 5.2% |
| model mean + 4 sigma | 1.535 ns | 1.884 ns |
| rising bitline | 0.056 pJ | 0.048 pJ |
| falling bitline | 0.010 pJ | 0.018 pJ |
| pair charge | none | 0.0077 pJ (C_pair V^2 = 0.0068 pJ) |
| fixed, without leakage | 0.138 pJ | 0.136 pJ |

Both columns come from `signoff sim signoff/issra.toml model --corner typ -j 1`, before and
after the change, with the model's parts simulated on the schematic periphery with lumped
loads and the column on the extracted array. The fit reproduces each of its 14 reads within
2.2%.
