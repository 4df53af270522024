# Model write deck slowed down 40 times under KLU

## Symptom

Once the write deck of the model bench drove the new write decoder, with its shared write timer
WT, and the 16 write drivers that WT reopens, one run of the deck at typical took 26 CPU minutes
(477,338 Newton iterations for 263 ns). The old deck, with each driver timing itself, took 36 s
for 163 ns. The cells stored every write right and the charges were plausible, so the deck had
not failed, it had only slowed down. Over its first 50 ns the deck took 66,625 iterations in
2,344 time points, about 28 a time point, and most of the points fell in the idle half of each
cycle, where CLKA is low and nothing switches.

## Cause

Two changes to the same 50 ns run isolated it. With the drivers' WT inputs fed from an ideal
source in place of the decoder's WT, the run took 4,784 iterations. With the decoder's WT but
the Sparse solver in place of KLU, at the same tolerance, it took 1,674 iterations in 456 time
points. Taking the MOS capacitors of the timer's copy load out of the decoder left it at 59,379,
so the circuit's own load devices are not the cause. The trouble is how KLU solves the matrix
that joins the decoder's timer output to the 16 drivers' latch gates. The exact mechanism was
not found.

## Fix

The write deck sets `.option sparse`, which overrides the configuration's `klu` for that deck
alone, as the sleep and wake benches already do. The whole deck, now 15 charged writes over
343 ns, takes 41 s at typical. On the seven writes that the KLU run and the Sparse run share,
the supply charges agree within 0.9% (about 2 fJ a write).
