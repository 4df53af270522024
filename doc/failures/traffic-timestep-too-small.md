# Traffic run stopped with "timestep too small"

## Symptom
With `reltol=1e-3` the traffic bench at typical stopped at 121 ns with "timestep too small", the trouble node being the inner node of the kit buffer that drives CLKA. The same deck at 1e-3 had run the patterns.

## Cause
The step control of the kit's PSP models fails at some bias points when the relative tolerance is loose. The failure moves with the stimulus, so a deck that passes at one tolerance is no proof for the next.

## Fix
`reltol=3e-4` with Gear integration for every bench (signoff/issra.toml). The traffic deck passed the failing point with 1.5 times the time points of 1e-3. The tighter 1e-4 costs about twice the points of 1e-3 and is kept for a corner that fails again.
