# Whole-macro runs stop with "timestep too small"

## Symptom
In the first whole sign-off run, 3 of 15 pattern runs (all at fs) and 6 of 40 mismatch samples stopped with ngspice's "timestep too small", 0.7 to 1.2 ns after a rising CLKA edge. The stop was deterministic: the same time point under Sparse and KLU, with vntol 1e-5 and with gmin 1e-10, always on the CLKA net (node clka, or the inner node of the bench's CLKA buffer).

## First cause and fix
The periphery carried no estimated wire load. CLKA ran past 16 write drivers and into the write decoder with gate capacitance alone. Every periphery net that crosses the macro now carries its estimated wire capacitance from its length at 0.2 fF/um (the CLKA and CLKB spines, address, enable and data pins, predecode lines, ISO, READY, PERIPH_OFF, ARRAY_OFF and the QB routes). With these loads all three fs pattern runs read 256 of 256 bits (20,414 to 21,075 Newton iterations each), and all 20 fs mismatch samples read 32 of 32 (`signoff sim signoff/issra.toml patterns --corner fs` and `cell_mismatch`, schematic).

## What remained
Three sf mismatch samples (12, 16 and 17 of the 20) still stopped, at 21.2 ns and 121.2 ns, 1.2 ns after a rising CLKA edge, while the 16 cells of the written row pass through their switching point. ngspice named the inner node of the bench's CLKA buffer (`xbclka.net1`), which by then had settled within microvolts of ground.

These runs were taken apart as follows.
- The buffer's devices at the bias they see there were swept as one-device decks at sf, 0 C: the pull-down NMOS across a drain voltage of 0 V (current, output conductance and every capacitance), and the output stage's gates across 0 V (gate current and gate capacitance). Every curve is smooth, with no step in value or slope beyond the symmetric kink of the capacitances at a drain voltage of 0 V.
- The saved waves of sample 12 show that the node named is not where the trouble starts. At the stop the written cells' storage nodes are moving fastest, and the named node is simply the first node near 0 V, whose convergence tolerance is the tightest (vntol against a node of almost no voltage).
- The stop moves or vanishes when only the step sequence changes. Sample 12 ran through the same write when only the saving window of the transient changed, sample 16 and 17 ran to their end with vntol 1e-5, and sample 12 ran to its end at reltol 1e-4. The circuit and the biases are the same in each case.

The remaining cause is therefore numerical, in the Newton iteration of the kit's PSP models during a write of 16 regenerating cells, and not a device whose current or charge steps.

## Fix
Every bench now runs at reltol 1e-4 with Gear integration (`[spice]` of each configuration), in place of 3e-4. At 1e-4 the three sf samples ran to their end (`signoff sim signoff/issra.toml cell_mismatch --corner sf --samples 17`, whose samples 12, 16 and 17 stopped at 3e-4 and were rerun in the same deck at 1e-4). A whole-macro run costs about 40% more Newton iterations at 1e-4 (7,094 against 5,000 for a mismatch sample).

A rerun of the transient inside the deck, at a second tolerance only when the first run stops, was tried first and dropped. The rerun itself ran through, but the sign-off voids every run whose log holds an ngspice error, so the first run's stop still cost the sample its figures.

## Solver
Every configuration also uses ngspice's KLU solver in place of Sparse 1.3. The first 150 ns of
pattern 2 at typical took the same 5,006 Newton iterations and 1,363 time points with both, in
138 s with KLU against 222 s with Sparse. With KLU, all 20 sf mismatch samples ran to their
end at reltol 1e-4 (`signoff sim` of `cell_mismatch --corner sf --samples 20`, 7,228 to 7,410
iterations each), and so did all 20 fs samples and all 40 samples of the clean-clone CI run.

A looser tolerance was tried again with KLU and does not hold. At reltol 1e-3 with Gear, sf
samples 1, 3, 4, 9 and 10 stopped 1.9 to 2.1 ns after the first rising CLKA edge, again naming
`xbclka.net1`. Trapezoidal integration at 1e-3 ran sample 1 through and stopped sample 10. A
stronger bench buffer on CLKA (sg13g2_buf_8) moved the stop of sample 1 from the first write to
the second. The benches therefore stay at reltol 1e-4 with Gear. The sleep, wake and block decks
keep Sparse, because with KLU the sleeping macro lost its operating point and the write path deck
stopped (`doc/failures/klu-sleeping-operating-point.md`).
