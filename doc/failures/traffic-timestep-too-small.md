# Whole-macro runs stopped with "timestep too small"

## Symptom
With `reltol=1e-3` the traffic bench at typical stopped at 121 ns with "timestep too small". With `reltol=3e-4`, the first whole sign-off run lost 3 of 15 pattern runs (all at fs) and 6 of 40 mismatch samples the same way. Every failure came 0.9 to 1.2 ns after a rising CLKA edge, when the written cells flip, and ngspice named the inner node of the kit buffer that drives CLKA.

## Cause
The step control fails at some bias points of the kit's PSP models. The failure is chaotic: changing only the saved nodes or the stop time moved or removed it, and `itl4=100`, trapezoidal integration and `rshunt=1e12` each cured some failing runs and broke others.

## Fix
`reltol=1e-4` with Gear integration for every bench (signoff/issra.toml), which ran every failing deck through. It costs about 1.8 times the iterations of `3e-4`, recorded in `doc/cost.rst`.
