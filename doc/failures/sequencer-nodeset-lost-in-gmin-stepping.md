# .nodeset alone cannot start the synthesised sequencer in a chosen state

Found while writing benches/blocks/sequencer.sp (run 2: start in ARRAY_CLAMP
with SLEEP high and CLKB low).

## Symptom

With only the `.nodeset` lines from `issra/sequencer_state.py` (net5 and net2
of every state flop), the operating point came out in HEADER_ON instead of
ARRAY_CLAMP (ISO 1, PERIPH_OFF 0, ARRAY_OFF 0), and the transient started
from there. ngspice prints only "Note: Starting dynamic gmin stepping" on
stderr, which `make block-%` does not keep in run.log.

## Cause

- In ngspice (`src/spicelib/analysis/cktload.c`) a nodeset is applied only in
  the MODEINITJCT and MODEINITFIX iterations of the first direct Newton solve.
  A `.ic` is applied in every iteration of the transient operating point
  (MODETRANOP without UIC), gmin stepping included.
- With the kit's OSDI PSP models, the direct solve from a partial guess fails
  for anything beyond a few cells. A chain of 8 sg13g2_inv_1 already falls
  back to gmin stepping; 4 do not. Raising itl1 to 10000, klu, gmin, rshunt,
  reltol or vntol did not help. Nodesets on all 33 cell-level nets of the
  sequencer, at their right values, did not help either. Only a guess for
  every node (as in the small bitcell deck) converges directly.
- Dynamic gmin stepping starts with a large conductance to ground on every
  node, so the flops' slave loops are not bistable and the nodeset state is
  forgotten. The reset-free circuit then settles wherever the continuation
  leads.

## What works

`.ic` on the same nodes: `python3 -m issra.sequencer_state ... --card ic`
(or `--card both`, which the bench uses). In a transient the flops are held
through the operating point solve and released at t = 0. Run 2 of the bench
shows ISO 1, PERIPH_OFF 1, ARRAY_OFF 1, READY 0 at t = 0 and for two CLKB
edges with SLEEP high, then a wake in 149.9 ns.

## Consequences for the sleep, wake and hold_snm benches

- A plain `op` (not the start of a transient) ignores `.ic`. A deck that
  finds "the sleeping operating point" with `op` will not get imposed
  storage nodes this way on a netlist of this size, and certainly not on the
  whole macro (about 3,800 PSP devices).
- Either run the point as the start of a transient with `.ic`, or check after
  the `op` that every imposed node converged to the imposed value (the
  architecture asks for that check anyway).
- Bitcells started with `.nodeset` are likely to hit the same problem once the
  array is in the deck.

Reproduce: take build/blocks/sequencer/sequencer_clamp.sp, replace the
`clamp_nodeset.inc` include by one made with `--card nodeset`, and print
v(array_off) after `op`: it is 0 V, not 1.2 V.
