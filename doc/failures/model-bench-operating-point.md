# Model bench runs refused for a singular matrix

## Symptom

The model bench stopped in its path deck with "Warning: singular matrix: check node
n.xdec.xmpcn_1.nsg13_lv_nmos#NOI" after 24 of 25 threshold shifts at typical. With source
stepping in place of gmin stepping, the same deck passed a singular matrix at
`n.xc15.x0.nsg13_lv_nmos#GP` once the RWL drivers were drawn too long. The column deck
also spent 39 s (gmin stepping) or 115 s (source stepping) on its operating point, against
25 s for its whole transient.

## Cause

Each run started from an operating point with the cells held by `.ic`. That point needs
stepping, and on some threshold shifts a step passes a singular matrix at an inner node of
the PSP model. ngspice recovers and finishes the point, but `issra/spice.py` refuses every
run whose log holds a singular matrix.

## Fix

Every deck of the bench now starts its transient with `uic` from `.ic` on the stored data,
the read bitlines and the rails, and lets the periphery settle for 10 ns before the first
clock edge. The access times at typical moved by less than 3 ps against the runs from the
operating point, and the column deck takes 38 s.

Leakage can no longer be read before the first edge. Six ns after the start, slow nodes were
still moving, and the read port's leakage at typical came out at -0.004 uW against 0.023 uW
from the operating point. The path and write decks therefore end with 20 ns without an edge
and take each block's current over the last 5 ns of it, which gave 20 nA for the 16 write
drivers at typical against 19 nA from the operating point.
