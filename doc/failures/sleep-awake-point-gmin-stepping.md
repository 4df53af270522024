# The sleep bench's awake operating point stalled at fs

## Symptom

After the write driver got its delayed latch clock, the sleep bench at fs, 1.08 V, 85 C spent
more than 25 minutes of CPU in dynamic gmin stepping towards the awake operating point from
which the clamp start-up begins, and the clean-clone CI run would have hit the bench's 30
minutes. The other four corners found the same point in 2 to 6 minutes. A datasheet run at
ss, 1.08 V, 85 C stalled in the same way.

## Cause

Not found. The awake core has one more delay chain and NOR gate in each of the 16 write
drivers, and the stall started with them. Every node of the added gates is set by CLKA, which
the bench holds low, so the point itself is unique.

## Fix

The awake point is found by source stepping, as the sleeping point before it and the wake
bench already are. On a copy of the fs run the point then took under a minute. The deck keeps
gmin at 1e-15 S, so the gmin that source stepping leaves on every node draws nothing
measurable from the sleeping array.
