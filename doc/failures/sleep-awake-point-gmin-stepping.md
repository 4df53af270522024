# The sleep bench's awake operating point stalled at 85 C

## Symptom

After the write driver got its delayed latch clock, the sleep bench at fs, 1.08 V, 85 C spent
more than 25 minutes of CPU in dynamic gmin stepping towards the awake operating point from
which the clamp start-up begins, and a clean-clone CI run would have hit the bench's 30
minutes. The other four corners found the same point in 2 to 6 minutes. A datasheet run at
ss, 1.08 V, 85 C stalled in the same way.

## Cause

Not found. The awake core has one more delay chain and NOR gate in each of the 16 write
drivers, and the stall started with them. Every node of the added gates is set by CLKA, which
the bench holds low, so the point itself is unique.

## First fix, and why it was not enough

The awake point was found by source stepping at every corner, as the sleeping point before it
and the wake bench's point already are. On a copy of the fs run, cut to 20 ns after the awake
point, both points and the transient took 112 s of analysis time, and the clean-clone CI run of
commit cfb886f found the point at typ, fast, sf and fs. At slow, 1.08 V, 0 C, source stepping
failed and the run stopped with "timestep too small" at the buffer of CLKA. Fixed-step gmin
stepping (20 steps) failed at both slow and fs before falling back to source stepping.

## Fix

The deck reads the run's temperature from a behavioural source and finds the awake point by
source stepping above 50 C and by dynamic gmin stepping below, which is what each corner had
converged with. The deck keeps gmin at 1e-15 S, as it did for the sleeping point, so that the
gmin left on every node by source stepping stays small against the array's leakage.

## Check

The clean-clone CI run of commit 901e0ae ran the fixed deck at all five corners. Every corner
held 256 of 256 bits, and the rails ended at most 0.0012 mV (typ) from the sleeping point. The
analysis took 84 s at typ, 113 s at fs, 173 s at slow, 330 s at fast and 458 s at sf, with the
other benches of the run sharing the 8 cores.
