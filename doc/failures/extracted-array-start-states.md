# Whole-core decks lose the cell start states on the extracted array

## Symptom
With the drawn array listed as a cell (layout `build/layout/issra_array.gds`, schematic `build/layout/issra_array.spice`), both read_access runs at slow stopped before the transient with ngspice's ".ic syntax error" on the first start state, `.ic v(xdut.xarray.xr0.xc0.q)=0`.

## Cause
signoff replaces the deck's `issra_array` with the flat extracted netlist, whose storage nodes are named `xr0_xc0_q`. It renames inner nets to that form only for a drawn cell that the deck instantiates itself (a test deck with `.ic v(xdut.xr15.xc15.q)` on the array got `xdut.xr15_xc15_q`). In the whole-core decks the array sits inside the hand-written `issra_core` as `xdut.xarray`, and those `.ic` cards reach ngspice unchanged and name nodes that no longer exist.

## Fix
The stimulus writer, the sleep bench's probe lists and the block decks name every storage node in the flat form of the drawn array, `xdut.xarray.xrR_xcC_q` and `_qb` (`issra.stimulus.cell_node`). A copy of each run's deck with the start states renamed this way ran to its end and read every bit (table below), and the committed read_access bench reads 48 of 48 bits on the extracted array (2.67 ns at 0 C, 2.41 ns at 85 C, `signoff sim signoff/issra.toml read_access`).

| Run | Array | Bits | Access |
|---|---|---|---|
| read_access, slow, 0 C | schematic with estimated wires | 48 of 48 | 2.24 ns (rising QB) |
| read_access, slow, 0 C | extracted, start states renamed | 48 of 48 | 2.58 ns (rising QB) |
| read_access, slow, 85 C | schematic with estimated wires | 48 of 48 | 2.02 ns (rising QB) |
| read_access, slow, 85 C | extracted, start states renamed | 48 of 48 | 2.35 ns (rising QB) |

The schematic rows come from `signoff sim signoff/issra.toml read_access --corner slow`. The extracted rows come from `signoff sim` on a copy of that configuration with the two drawn cells added, rerun by hand in plain ngspice with signoff's start-up file after renaming the start states, and measured by `python3 -m issra.readback read_access`. The extracted array is slower because its wires carry about twice the estimated capacitance: 16.4 fF on RWL15 against 8 fF, and 15.1 fF on RBL15 against 6.4 fF, from Magic's capacitance extraction.
