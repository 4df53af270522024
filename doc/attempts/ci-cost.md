# CI duration against the 30-minute aim

The specification aims CI at 30 minutes. Every run that the specification asks for is kept in
CI: 15 whole-macro pattern runs, 40 mismatch samples, 300 hold SNM samples, the sleep, wake,
traffic, read energy and read access runs, the model bench and the planted faults. Each attempt
below was measured with a clean-clone `bash .ci/run` on 8 cores, or, where it says so, on the
runs it would change. Details are in `doc/cost.rst`.

## Attempt 1: fewer cycles and longer steps

The pattern runs were trimmed to the 17 cycles that the data needs, the benches hold clocks
still wherever the row allows, and the block decks got longer maximum steps. The first cut's
clean-clone run then took 36.7 minutes, before the array was drawn and extracted. With the
extracted array and the tolerance that the sf mismatch samples need (reltol 1e-4) the same
configuration did not finish within 120 minutes.

## Attempt 2: the KLU solver

The awake benches use KLU, which ran the same Newton iterations as Sparse in 62% of the time
(138 s against 222 s for the first 150 ns of a pattern run). The clean-clone runs of commits
97a3656 and 8182da0 took 65.4 and 58.3 minutes, about 490 CPU minutes. This is the best figure.
Of that, 86% of each whole-macro iteration is spent loading the PSP devices, which no solver
option changes.

## Attempt 3: a looser tolerance

At reltol 1e-3 a pattern run needs 46% fewer iterations, which would cut the simulation time
of CI by nearly half.
Five of the first ten sf mismatch samples stopped with "timestep too small" about 2 ns after the
first CLKA edge under Gear, and one of the two rerun with trapezoidal integration still stopped
(`doc/failures/traffic-timestep-too-small.md`). A bench that stops fails its row, so the looser
tolerance was not taken.

## Attempt 4: a 5 ns maximum step, and a tolerance per bench

Every whole-macro deck now takes `.tran 0.5n {tstop} 0 5n`, so idle stretches are crossed in
steps of up to 5 ns. A pattern run then takes 28,600 to 31,000 Newton iterations, against about
32,000 before. A looser tolerance was tried bench by bench, each against its reltol 1e-4 run
(`doc/tolerance.rst`). The pattern runs stopped at 3e-4 and at 1e-3 at typ, the sf mismatch
samples at 1e-3, and read_energy and wake ran through but moved a quoted digit, so every bench
stays at 1e-4. A stronger bench buffer on CLKA moved the stops without removing them, and
trapezoidal integration stopped in every whole run tried. The projected ngspice analysis time of
the sign-off is about 435 CPU minutes, above the 240 that a 2-core machine needs and above 400.

## Result

The aim needs either half the device evaluations per iteration or a tolerance at which the
mismatch samples still run, and neither was found. The item stays printed as unmet in
`signoff/pending` with its best figure, 58.3 minutes on 8 cores.

The write driver's delayed latch clock (`doc/failures/write-data-race-at-falling-clka.md`) adds
a delay chain and a NOR gate to each of the 16 drivers, and CI now also runs the model bench, the
sequencer's benches and flow and two more planted faults. The clean-clone run of commit 901e0ae
took 73.4 minutes on 8 cores (`doc/cost.rst`).

## Attempt 5: clocks in phase and a wider truncation bound

The pattern programs and the mismatch samples now run with CLKA and CLKB in phase and with
`trtol=20` at reltol 1e-4, which leaves the Newton test alone and widens only the time step
between edges. Every run and row is kept. Each pattern run took 12,057 to 14,147 Newton
iterations and 300 to 377 s of CPU in a clean-clone run of the array with a gap inside each
pair (stopped before its end, see below), with eight runs at a time, against
28,600 to 31,000 iterations and about 760 s before, a saving of about 100 CPU minutes over the
15 runs. A mismatch sample took about 4,000 iterations against about 6,900, although it now has
five cycles. The traffic, read_energy and wake benches were tried at `trtol=20` as well and
moved a quoted digit or saved too little, so they keep the default (`doc/tolerance.rst`).

The same change added cost elsewhere. The read access bench reads ten cycles in place of seven
for its case with the write bitlines moving, and its planted keeper fault reruns it at both
temperatures. The sleep bench's awake start took 784 s at typ on the array with a gap inside
each pair, which was then taken out (`doc/failures/sleep-bench-stalls-on-gapped-array.md`).

CPU time per Newton iteration depends on how many runs share the machine. The 15 pattern runs
took 85 CPU minutes in that run, with eight runs at a time, and 152 CPU minutes in the
run that `doc/cost.rst` quotes, during which four to six more simulations outside CI shared the
eight cores. That run's total is therefore above what the same sign-off costs alone, and the
per-bench figures of `doc/cost.rst` give both.

Pattern 3 at slow then stopped at `trtol=20` in the clean-clone run of commit a55b89c
(`doc/failures/pattern-stop-at-trtol-20.md`), so the pattern decks went back to the default
`trtol` and stay in phase, at 17,622 to 19,676 iterations a run. The mismatch samples keep
`trtol=20`, at which all 40 agreed with the default on every bit (`doc/tolerance.rst`). The
sleep bench's awake start at sf became several times dearer with the RWLB gates on VDD. The
sign-off is estimated at about 430 CPU minutes (`doc/cost.rst`), so this attempt reaches neither
the 320 CPU minutes that the sign-off must fit nor the 240 it aims at, and `ci_cost` stays in
`signoff/pending`.

## Attempt 6: the sleep bench's awake start on KLU, measured alone

The sleep bench's awake start, which stalled at sf in gmin stepping with Sparse, now runs on
KLU after the sleeping point, and its five runs took 4.0 minutes of analysis in all. The
clean-clone `bash .ci/run` of commit 918db5d ran alone on the machine and took 57.5 minutes on
8 cores and 365 CPU minutes, the best figure so far (bench by bench in `doc/cost.rst`). It still
misses the 320 CPU minutes that the sign-off must fit and the 240 it aims at. The 15 pattern
runs take 112 of those minutes at the default `trtol`, and the one setting found that halves
them stopped a run; the 300 hold SNM samples take about 48, about half of it in reading the
netlist and the sleeping operating point of each sample. `ci_cost` stays in `signoff/pending`. Its 57.5 minutes on 8
cores are also the shortest of the clean-clone runs of the whole sign-off.
