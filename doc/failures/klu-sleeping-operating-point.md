# KLU loses the sleeping operating point

## Symptom
With `klu` in the `[spice]` options of every configuration, the sleep bench at slow and the wake
bench at slow stopped before their first time point. Source stepping failed, the transient
operating point then reported a singular matrix at the internal gate node of one PSP device of the
extracted array (`n.xdut.xarray.x474.nsg13_lv_pmos#GP`), and every node voltage became NaN
(`signoff sim signoff/issra.toml sleep --corner slow`, and the same deck of the wake bench).

## Cause
Both decks solve the operating point of the sleeping macro, where the periphery rail is discharged
and most periphery nodes are tied to the rails only through off devices. The matrix is close to
singular there. Sparse 1.3 pivots past it and converges, and KLU does not. The benches that start
awake from `.ic` values with `uic` never solve such a point, and all 40 mismatch samples and the
block decks ran with KLU.

## Fix
The sleep and wake decks set `.option sparse`, which overrides the configuration's `klu` for that
deck alone. The wake deck also uses source stepping (`gminsteps=0`) for its operating point, as the
sleep bench already did, because gmin stepping on the sleeping macro took over 24 minutes.
