# Whole-macro runs stop with "timestep too small"

## Symptom
With `reltol=1e-3` the traffic bench at typical stopped at 121 ns with "timestep too small". With `reltol=3e-4`, the first whole sign-off run lost 3 of 15 pattern runs (all at fs) and 6 of 40 mismatch samples the same way. Every failure came 0.7 to 1.2 ns after a rising CLKA edge, while the written cells flip, and ngspice named the inner node of the kit buffer that drives CLKA, which sits a few microvolts from ground.

## Cause
The Newton iteration stops converging at some time points of the kit's PSP models, at any step size. The failure is chaotic: changing only the saved nodes or the stop time moved or removed it. Each of these cured some failing decks and broke others that had run: `reltol=1e-4` (the traffic run and two sf samples then stopped), `itl4=100`, trapezoidal integration, a stronger CLKA buffer (sg13g2_buf_8), `rshunt=1e12`, `vntol=1e-5`, and `cshunt=1e-17` (with `reltol=1e-4` it carried every earlier failure through, then stopped all three pattern runs at typical).

## Status
Not mended. The benches run at `reltol=3e-4` with Gear integration, and the rows whose runs stop are listed in `signoff/pending` with the count of runs that stopped. The root cause in the device model or the solver is still open.
