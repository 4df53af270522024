# Whole-macro runs stopped where the write latches reopen

## Symptom

With every input launched 0.5 ns after its rising clock edge, the pattern runs at fast stopped
with "timestep too small" about 1.3 ns after a falling CLKA edge (program 1 and 2 at 46.32 ns,
program 3 at 246.3 ns), naming `xbclka.net1`, the inner node of the bench's CLKA buffer. Program
3 stopped with the 0.5 ns maximum step as well as with 5 ns, and with the Sparse solver and with
`rshunt=1e12` as well as with KLU (`signoff sim signoff/issra.toml patterns --corner fast`,
schematic periphery, extracted array, reltol 1e-4, Gear). With inputs changed 10 ns after the
falling edge, as before, the same runs went through.

## Cause

The stop sits where the 16 write drivers' data latches reopen. CLKDLY fell through the 8 um long
NMOS of the delay inverter in a ramp of about a nanosecond, and it drove the NOR that makes
OPEN directly, so OPEN and HOLD crossed slowly too. With the next word already on DA, each latch
then reopened with its input stage and its keeper, which still held the old bit, both half on
against each other, in all 16 drivers at once and with VDDP dipping by about 120 mV. The
inputs had never been on DA at that moment before, so the slow edge had never met a fight.

## Fix

Two minimum inverters now follow the slow inverter, so CLKDLY reaches the NOR as a sharp edge,
and the latch reopens on one fast edge of OPEN. The reopening moves about two gate delays later,
so the margin to the falling word line grows. A 60 ns copy of the fast pattern 1 deck that
stopped at 46.32 ns ran through with the change.
