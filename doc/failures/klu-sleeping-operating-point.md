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
awake from `.ic` values with `uic` never solve such a point, and all 40 mismatch samples ran with
KLU.

The block decks of `benches/blocks/` solve an operating point with `.ic` values too, on the awake
circuit. With KLU in their options, the write path deck reported a singular matrix at a read node
of the array at ss, 1.08 V, 0 C, and stopped with "timestep too small" at 411 ns at ff, 1.08 V,
85 C. Several other crossings had reached only 30 to 300 ns of their 460 ns after 28 minutes with
eight decks sharing the cores. The deck at ff, 1.08 V, 85 C with Sparse, run beside the CI run,
reached its end in 3.7 minutes with write times of 1.12 to 1.33 ns.

## Fix
The sleep and wake decks set `.option sparse`, which overrides the configuration's `klu` for that
deck alone, and the block decks keep ngspice's default, Sparse. The wake deck also uses source
stepping (`gminsteps=0`) for its operating point, as the sleep bench already did, because gmin
stepping on the sleeping macro took over 24 minutes.
