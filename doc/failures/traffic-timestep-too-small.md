# Whole-macro runs stopped with "timestep too small"

## Symptom
With `reltol=1e-3` the traffic bench at typical stopped at 121 ns with "timestep too small". With `reltol=3e-4`, the first whole sign-off run lost 3 of 15 pattern runs (all at fs) and 6 of 40 mismatch samples the same way, and at `reltol=1e-4` two sf mismatch samples and the traffic run still stopped. Every failure came 0.7 to 1.2 ns after a rising CLKA edge, while the written cells flip, and ngspice named the inner node of the kit buffer that drives CLKA, which sits a few microvolts from ground.

## Cause
The Newton iteration fails to converge at some time points of the kit's PSP models, at any step size. The failure is chaotic: changing only the saved nodes or the stop time moved or removed it, and `itl4=100`, trapezoidal integration, a stronger CLKA buffer, `rshunt=1e12` and `vntol=1e-5` each cured some failing runs and broke others.

## Fix
`reltol=1e-4` with Gear integration and `cshunt=1e-17` for every bench (signoff/issra.toml). The shunt puts 10 aF from every node to ground, a thousandth of the smallest node capacitance in the macro, and with it every deck that had failed ran through. At `reltol=3e-4` the shunt was not enough (three of five failing samples still stopped). The cost is recorded in `doc/cost.rst`.
