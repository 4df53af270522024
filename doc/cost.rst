Simulation cost
===============

The whole macro holds 3,903 MOS devices on the schematic: 2,560 in the array, 353 in the write
decoder, 288 in the write drivers, 282 in the read decoder, 160 in the read buffers, 11 in the
sleep block and 249 in the 25 kit cells of the sequencer. ngspice evaluates every PSP device at
every Newton iteration, idle or not, so the cost of a run follows its iterations.

First whole-macro runs
----------------------

The figures below were read from the ``rusage`` lines that the whole-macro decks print, on this
machine (8 cores) with the other benches running beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Newton iterations
     - Time points
     - Per 50 ns cycle
   * - traffic, typ, reltol 3e-4
     - 33.6 cycles
     - 38,616
     - 10,486
     - 1,150 iterations, 312 points, 20 to 29 s
   * - patterns, typ, first 3.4 cycles, reltol 1e-3, started with ``uic``
     - 3.4 cycles
     - 2,742
     - 749
     - 800 iterations, 220 points, 16 s
   * - patterns, typ, first 3.4 cycles, reltol 1e-4, operating point first
     - 3.4 cycles
     - 5,365
     - 1,358
     - 1,400 iterations, 400 points; the operating point alone took 110 s

At ``reltol=1e-4``, which the benches now use (``doc/failures/traffic-timestep-too-small.md``), a
pattern run at fs took 12.5 CPU minutes with ten runs sharing eight cores, and a four-cycle
mismatch sample at sf about 2.5 CPU minutes.

An iteration of the whole macro costs 17 ms on an idle core (4.6 us per device) and up to 25 ms
with every core busy. An operating-point iteration costs about ten times as much, and the direct
solve fails on the whole macro, so the benches that only need a transient start from ``.ic``
values with ``uic``. Reading the netlist costs 6 to 10 s a run, most of it in expanding the
kit's device subcircuits.

Each bench's ``minutes`` in ``signoff/issra.toml`` is set from these figures with a margin of
two to three for a loaded machine.

Whole sign-off
--------------

The first whole ``signoff run signoff/issra.toml`` on this machine, at ``reltol=3e-4`` with the
20 ms sleep start-up, took 38.5 minutes on 8 cores and 294 CPU minutes. The ngspice time of each
bench, read from its run logs, is below. The hold_snm runs, the planted fault and signoff's own
work make up the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice minutes
   * - patterns
     - 15
     - 115
   * - cell_mismatch
     - 40
     - 64
   * - traffic
     - 1
     - 16
   * - wake
     - 1
     - 13
   * - read_energy
     - 1
     - 7
   * - sleep
     - 5
     - 7
   * - read_access
     - 2
     - 3
   * - hold_snm (300 operating points and butterflies, 12 s each)
     - 300
     - about 60

The same run at the committed configuration (200 ms sleep start-up), by ``bash .ci/run`` on a clean
clone, took 36.8 minutes on 8 cores and 282 CPU minutes.

This misses the aim of 180 CPU minutes, within which a 2-core machine would finish inside CI's
120 minutes, by about 110 CPU minutes. The item stands in ``signoff/pending`` (``ci_cost``). The
whole-macro benches cost what their iterations cost, so the saving must come from fewer devices
evaluated per iteration or fewer time points, not from the benches' structure.

Second cut: wire loads, drawn array and reltol 1e-4
---------------------------------------------------

Three changes raise the cost of every whole-macro run. The periphery nets carry their estimated
wire capacitance, the array is simulated as its extracted netlist (the same 2,560 devices, plus
about 5,000 wiring capacitors with their couplings), and every bench runs at ``reltol=1e-4`` in
place of ``3e-4``, because three sf mismatch samples stopped at ``3e-4`` and ran to their end at
``1e-4`` (``doc/failures/traffic-timestep-too-small.md``). A mismatch sample at sf took 7,094
Newton iterations at ``1e-4`` against about 5,000 at ``3e-4``. The read_energy run at typical
took 22 minutes with the machine loaded by other runs.

The layout's DRC, LVS and extraction of the bitcell and the array add a few CPU minutes.

The block decks were trimmed by raising their maximum time step (read path from 0.1 to 1 ns,
write path from 20 ps to 1 ns, sequencer from 50 ps to 0.5 ns), which cut the read path at
typical from 313 to about 190 s and the write path from 1,087 to about 170 s. Their access
and write times moved by less than 1%. These decks run in ``make crossings``, not in CI.

The sign-off itself keeps every run that the specification asks for: 15 pattern runs, 40
mismatch samples and 300 hold SNM samples. From the iteration counts above it was estimated at
about 450 CPU minutes. That estimate took the iteration cost of an idle core, and with every core
busy a pattern run took 26 to 29 minutes. The clean-clone CI run of this configuration did not
finish within CI's 120 minutes.

The bench time limits in ``signoff/issra.toml`` were raised with the new cost: a pattern run
took 26 to 29 minutes with the machine loaded, and a wake run at slow did not finish within its
old 40 minutes under the same load. Patterns and read_energy now have 60 minutes, traffic and
wake 90, and each mismatch sample 30.

Third cut: the KLU solver
-------------------------

ngspice's default solver, Sparse 1.3, spent about a third of each whole-macro iteration in the
factorisation of the extracted array's matrix. Every configuration now asks for KLU in its
``[spice]`` options. The first 150 ns of pattern 2 at typical took the same 5,006 Newton
iterations and 1,363 time points with both solvers, in 138 s with KLU against 222 s with Sparse.
In the first 60 ns of the same run with KLU, 86% of the time went to loading the devices (24 ms an
iteration with the machine loaded) and 9% to the factorisation.

With KLU a mismatch sample takes 6,910 to 7,430 iterations and 181 to 267 s with seven samples
sharing the cores (``signoff sim signoff/issra.toml cell_mismatch`` at sf and at fs, 20 samples
each, all 32 of 32 bits). The sleep and wake decks keep Sparse, because KLU loses the operating
point of the sleeping macro, and so do the block decks
(``doc/failures/klu-sleeping-operating-point.md``). The sleep bench at slow then takes 182 s.

Two further savings were measured and not taken. A looser tolerance (``reltol=1e-3``) needs 46%
fewer iterations, but five of the first ten sf mismatch samples stopped with it under Gear, and
of the two of them rerun with trapezoidal integration one still stopped
(``doc/failures/traffic-timestep-too-small.md``). A maximum
step of 5 ns in place of the 0.5 ns print step saved 11% of the iterations of the first 60 ns,
which is too little to change the bench decks for.

In the hold SNM bench each sample costs about 13 s, of which about 5 s go to reading the netlist
and 4 s to the operating point of the sleeping array. That operating point needs its 768
nodesets (every storage node and read node): without the read nodes it took 1,397 iterations and
came out in another state (VDDA 743 mV instead of 896 mV). With Sparse, one operating-point
iteration with the nodesets took 208 ms and one without them 14 ms, and KLU cut the device load
time of the point from 7.3 to 4.0 s.

Clean-clone CI with KLU
-----------------------

A clean-clone ``bash .ci/run`` of commit 97a3656, with an empty home folder, took 3,924 s (65.4
minutes) on 8 cores and passed. The specification check of ``signoff/issra.toml`` took 3,608 s of
it, the planted keeper fault 120 s, and the bitcell and array configurations about two minutes
together. The ngspice time of each bench, read from the run logs of that CI run, is below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice minutes
   * - patterns
     - 15
     - 228
   * - cell_mismatch
     - 40
     - 112
   * - traffic
     - 1
     - 27
   * - wake (Sparse)
     - 1
     - 18
   * - sleep (Sparse)
     - 5
     - 15
   * - read_energy
     - 1
     - 11
   * - read_access
     - 2
     - 4
   * - hold_snm (300 samples, from 23:39 to 00:07 beside the other runs)
     - 300
     - about 75

A second clean-clone run, of commit 8182da0, which differs only in a comment of the wake deck,
took 3,500 s (58.3 minutes) and printed the same figures.

That is about 490 CPU minutes, and the run misses the aim of 30 minutes on 8 cores by 35 minutes,
or a factor of 2.2. A pattern run costs 30,100 to 33,200 Newton iterations at about 29 ms each
with every core busy, so the 15 pattern runs alone need 28 minutes of 8 cores. The aim would need
either half the device evaluations per iteration or a tolerance looser than the one at which the
mismatch samples still stop, and neither was found. The item stays in ``signoff/pending``
(``ci_cost``).

``make crossings`` on the committed block decks (Sparse, extracted array in the read and write
path decks) took 16.5 minutes on 8 cores and 130 CPU minutes for its 80 runs. It is not part of CI.

Model, sequencer and datasheet
------------------------------

The model bench runs once in CI, at typical, and again under its planted fault. At typical it
takes 67,783 Newton iterations and 205 to 221 s of ngspice CPU (loads 375 iterations, the read
path with its threshold shifts 53,534, the write path 12,197 and the extracted critical column
1,677), at slow 246 s and at fast 227 s (``make model-corners``). The sequencer's Icarus bench
and reset test take a few seconds each, and the stock OpenROAD flow of the sequencer 41 to 51 s
of wall time on two threads.

The runs of ``make datasheet-runs`` are not part of CI. The port setup and hold search runs 20
bisections of 8 decks at each of two corners, each deck 8 to 17 s with one column of cells.


Two clean-clone runs after the write driver change did not pass. The run of commit 7f8724a was
stopped after 74 minutes, when its sleep bench at fs had spent 25 minutes of CPU in gmin stepping
towards the awake operating point. The run of commit cfb886f, which found that point by source
stepping, lost it at slow. Both are recorded in ``doc/failures/sleep-awake-point-gmin-stepping.md``.
In the run of cfb886f the pattern runs started at once, and the whole-macro benches, the sleep
runs at the other four corners and the first 29 mismatch samples finished within 60 minutes.
The fixed sleep deck took 125 s at fs and 172 s at slow with ``signoff sim``.

A clean-clone ``bash .ci/run`` of commit 901e0ae, with an empty home folder, took 4,403 s (73.4
minutes) on 8 cores and passed: ``SIGNOFF PASS`` for ``signoff/issra.toml``,
``signoff/issra_array.toml`` and ``signoff/issra_bitcell.toml``. The specification check of
``signoff/issra.toml`` took 3,990 s of it and its three planted faults 198 s. The ngspice
analysis time of each bench, summed from the run logs of that run, is below; the sleep and wake
benches use Sparse, the others KLU.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ngspice analysis minutes
   * - patterns
     - 15
     - 231
   * - cell_mismatch
     - 40
     - 135
   * - traffic
     - 1
     - 30
   * - wake
     - 1
     - 20
   * - sleep
     - 5
     - 19
   * - read_energy
     - 1
     - 13
   * - read_access
     - 2
     - 4
   * - model (ngspice CPU, as the bench prints it)
     - 1
     - 3.5

Against the table above, from the run of 97a3656, the mismatch samples took 23 minutes more and
the other awake benches 1 to 3 minutes more each. Those decks now hold the delay chain and NOR
gate of each write driver; how much of the difference they explain and how much the different
mix of runs sharing the cores does was not measured apart. The run is 15 minutes longer than the
best one, and ``ci_cost`` in ``signoff/pending`` gives both figures.

Worse data case and inputs at the clock edge
--------------------------------------------

Every whole-macro deck now takes a 5 ns maximum step, the read access bench reads seven cycles
with the write port running instead of three, and the model bench runs its read path on the
whole extracted array, so that it takes about 7 CPU minutes at typ instead of 3.5, twice in CI
(typ and the planted RWL driver fault). No bench runs at a looser tolerance
(``doc/tolerance.rst``). The runs made outside CI for this change are below, in ngspice CPU
minutes read from their ``rusage`` lines or from ``time``, with up to eight runs sharing the
eight cores.

.. list-table::
   :header-rows: 1

   * - Runs
     - CPU minutes
   * - Tolerance, clock drive and integration study (about 70 runs, ``doc/tolerance.rst``)
     - 306
   * - Pattern runs at fast, sf and fs and the traffic run at typ, before and after the write
       driver change
     - 165
   * - Three array layouts, with read access at slow, patterns and traffic at typ
       (``doc/attempts/read-access-stretch.md``)
     - 99
   * - Port timing search at slow, fast, sf and fs (``make datasheet-runs``)
     - 103
   * - Model bench at typ, slow and fast, under its fault, and the read path deck at one
       crossing
     - 45
   * - Read access at slow, 0 and 85 C
     - 8

A clean-clone ``bash .ci/run`` of commit dcee0d1, with an empty home folder, took 4,168 s (69.5
minutes) on 8 cores and passed: ``SIGNOFF PASS`` for ``signoff/issra.toml``,
``signoff/issra_array.toml`` and ``signoff/issra_bitcell.toml``. It used 27,199 s of user and
151 s of system time, 456 CPU minutes in all. The specification check of ``signoff/issra.toml``
took 3,534 s of it and its three planted faults 450 s. The ngspice analysis time of each bench,
summed from the run logs of that run, is below beside the run of 901e0ae. The hold SNM figure is
the sum of the samples' own durations, read from their files, because that bench prints no
analysis time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, 901e0ae
     - Minutes, dcee0d1
   * - patterns
     - 15
     - 231
     - 188
   * - cell_mismatch
     - 40
     - 135
     - 110
   * - traffic
     - 1
     - 30
     - 24
   * - wake
     - 1
     - 20
     - 16
   * - sleep
     - 5
     - 19
     - 13
   * - read_energy
     - 1
     - 13
     - 8.5
   * - read_access
     - 2
     - 4
     - 8.0
   * - model (ngspice CPU, as the bench prints it)
     - 1
     - 3.5
     - 7.8
   * - hold_snm
     - 300
     - about 75
     - about 47

The pattern runs take 28,600 to 31,000 Newton iterations each with the 5 ns maximum step. How
much of the saving against 901e0ae comes from the step and how much from fewer runs sharing the
cores at once was not measured apart. The whole run stays above the 400 CPU minutes that this
change aimed to reach at least, and far above the 240 that a 2-core machine needs within CI's
120 minutes, so ``ci_cost`` stays in ``signoff/pending``.

The read port's pin buffers and wires, written once in each of the two read path decks, were
moved into ``benches/blocks/read_pins.inc``. The read path deck at typ
(``make block-read_path CORNER=typ``, about 6 CPU minutes) and the model bench at typ (about 8)
were run again on the change and gave the same figures to every printed digit (1.672 ns,
5.18992%, 1.88412 ns).

Byte-write enables
------------------

The byte-write change adds two kinds of runs to CI. Pattern program 4 runs at sf and fast, and
took 761 s and 773 s of ngspice analysis with ``signoff sim`` (about 26 CPU minutes for both).
The write decoder bench runs at slow, fast, sf and fs and takes 93 to 111 s a corner, about 7
CPU minutes in all, and its planted fault runs it again at the same corners. Its 34 cycles are
10 ns long, half the bench period of the whole macro, because the decoder alone settles well
inside them.

The new decoder made the sleep bench dearer. Its awake start at sf took 790 s of transient
analysis against about 140 s at the other corners (``doc/failures/timer-detector-floating-in-sleep.md``
gives the solver runs that led to the present detector), and the bench's time-out was raised to
60 minutes for it.

The shared timer removed 8 devices from each write driver and added 153 to the write decoder,
so the macro holds 25 devices more than before. No saving elsewhere was found to pay for the
new runs in this change, so ``ci_cost`` stays in ``signoff/pending`` with the total of the run
below.

The clean-clone ``bash .ci/run`` of commit db28abb, with a copy of the locked limits beside the
clone, took 75.1 minutes on 8 cores and 501 CPU minutes (29,920 s user and 145 s system time),
and ended ``SIGNOFF PASS`` for all three configurations. The specification check took 3,837 s of
it and its four planted faults 471 s. The ngspice analysis time of each bench, summed from the
run logs of that run, is below beside the run of dcee0d1.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, dcee0d1
     - Minutes, db28abb
   * - patterns, programs 1 to 3
     - 15
     - 188
     - 191
   * - patterns, program 4
     - 2
     -
     - 25
   * - cell_mismatch
     - 40
     - 110
     - 104
   * - traffic
     - 1
     - 24
     - 24
   * - sleep
     - 5
     - 13
     - 21
   * - wake
     - 1
     - 16
     - 17
   * - read_energy
     - 1
     - 8.5
     - 8.6
   * - read_access
     - 2
     - 8.0
     - 8.3
   * - write_decoder
     - 4
     -
     - 6.3

The run is 45 CPU minutes dearer than that of dcee0d1, about what the two program 4 runs, the
write decoder bench with its fault and the sf sleep start add.

The work on this change ran about 640 CPU minutes outside CI: the port timing search at slow,
fast, sf and fs (136), its write path deck at typ and fs and the timer probes (18), the model
bench's write deck and its solver study (63), the drawn array's sign-off (9), the first whole-
macro runs of the byte-write macro (patterns, traffic, sleep at five corners, wake, model and
the write decoder bench, about 250), and the cut-apart sleep decks that located the detector's
solver trouble (about 160).

The write decoder bench now also checks that both enable latches start at 1 before ISO, so that a
start that failed to take cannot pass the ISO row. One run at fs (about 1.6 CPU minutes) gave the
same figures as before and both latches at 1.08 V before ISO.

Clocks in phase, a wider truncation bound and a third read access case
----------------------------------------------------------------------

The pattern programs and the mismatch samples now run with CLKA and CLKB in phase and with
``trtol=20`` at reltol 1e-4 (``doc/tolerance.rst``). The mismatch program has five cycles in
place of four, because it writes a second row right after the critical one and reads three rows,
and the read access bench has ten cycles in place of seven, because it reads the critical word a
third time with the write bitlines moving inside the read. Its planted keeper fault reruns that
bench at both temperatures.

These savings were first measured on scratch copies before the read decoder change, with
``signoff sim`` and up to ten runs sharing the eight cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - CPU s
   * - pattern 1, typ, quarter-period offset, default ``trtol`` (CI of db28abb)
     - 30,887
     - about 760
   * - pattern 1, typ, in phase, ``trtol=20``
     - 14,708
     - 409
   * - mismatch sample, sf, in phase, five cycles, default ``trtol`` (20 samples)
     - 5,714 to 5,889
     - 130 to 159
   * - mismatch sample, sf and fs, in phase, five cycles, ``trtol=20`` (40 samples)
     - about 3,950 to 4,120
     - 86 to 119
   * - traffic, typ, ``trtol=20``
     - 42,892
     - 1,194
   * - read_energy, typ, ``trtol=20``
     - 15,536
     - 429
   * - wake, slow, ``trtol=20``
     - 14,001
     - 1,092

The traffic, read_energy and wake benches moved a quoted digit at ``trtol=20``, or saved too
little to matter, so they keep the default (``doc/tolerance.rst``).

The clean-clone ``bash .ci/run`` of commit a55b89c, with a copy of the locked limits beside the
clone, took 95.5 minutes on 8 cores and 412 CPU minutes (409.5 minutes of user and 2.5 of system
time). It did not pass. Pattern 3 at slow stopped on the CLKA net at ``trtol=20``
(``doc/failures/pattern-stop-at-trtol-20.md``), the sleep bench at sf did not finish within its
then 60 minutes, and the planted keeper fault made the read access check fail instead of its
row. Each of these is mended in a later commit, and none of them changes a circuit. During the
run, four to six simulations outside CI shared the eight cores for most of its first hour, so its
CPU figures are above those of a run alone: its 15 pattern runs at ``trtol=20`` took 152 CPU
minutes, against 85 in a clean-clone run of the gapped array whose first hour had the machine to
itself. The ngspice analysis time of each bench, summed from that run's logs, is below; the hold
SNM figure is the sum of the samples' own durations, read from their files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, db28abb
     - Minutes, a55b89c
   * - patterns, programs 1 to 3
     - 15
     - 191
     - 152 (``trtol=20``, in phase, shared machine)
   * - patterns, program 4
     - 2
     - 25
     - 13
   * - cell_mismatch
     - 40
     - 104
     - 67
   * - traffic
     - 1
     - 24
     - 39
   * - sleep
     - 5
     - 21
     - 23 for four corners; sf stopped after 47 CPU minutes
   * - wake
     - 1
     - 17
     - 41
   * - read_energy
     - 1
     - 8.6
     - 14
   * - read_access
     - 2
     - 8.3
     - 19 (ten cycles)
   * - write_decoder
     - 4
     -
     - 7.1
   * - hold_snm
     - 300
     - about 47
     - about 70
   * - faults: keeper (read_access) and write decoder
     - 6
     -
     - 32

The traffic, wake and read_energy runs ran with the same decks as before and still took 1.6 to
2.4 times their earlier CPU, which measures the sharing of the machine rather than the benches.
The wake and sleep decks also carry the read decoder's new RWLB gates on VDD, and the sleep
bench's awake start at sf, which took 13 minutes before, ran 47 CPU minutes without finishing.
The bench now has 90 minutes and is listed first in ``signoff/issra.toml``.

The pattern decks are back at the default ``trtol`` and stay in phase. On a scratch copy of the
present circuit (``signoff sim signoff/issra.toml patterns`` at every corner and program, seven
runs at a time) each took 17,622 to 19,676 Newton iterations and 680 to 720 CPU seconds, against
28,600 to 31,000 iterations with the quarter-period offset. With every pattern run at that cost
and the other benches at their cost in the run of db28abb, the sign-off comes to about 430 CPU
minutes, so ``ci_cost`` stays in ``signoff/pending``. The next savings to find are in the sleep
and wake decks, whose awake and sleeping transients the new RWLB gates made slower, and in the
hold SNM samples.

The sleep bench's awake point, and the gap drawn
------------------------------------------------

The clean-clone ``bash .ci/run`` of commit 00f1d51 failed after 6,918 s (115 minutes): its
sleep bench at sf spent its whole 90 minutes in dynamic gmin stepping with the Sparse solver
towards the awake operating point and was stopped at its time-out. The other rows of that run
were not the cause. The sleep bench now finds the sleeping point with Sparse and then switches
to KLU for the awake point and the clamp start-up, which converged at sf in 416 iterations and
29 s (``doc/failures/sleep-awake-point-sparse-stall.md``). With that, the sleep bench ran at all
five corners on the array with the 1 um gap inside each column pair, so the gap is drawn again
(``doc/failures/sleep-bench-stalls-on-gapped-array.md``).

The runs made outside CI for this change are below, in CPU minutes. The first three rows ran
before the machine restarted, and their run folders went with it, so their figures are
estimated from their wall times and the number of runs that shared the eight cores. The rest
were read from the cumulative CPU time of the scripts that ran them, or summed from the ngspice
analysis times of their logs.

.. list-table::
   :header-rows: 1

   * - Runs
     - CPU minutes
   * - The sleep deck's awake start at sf taken apart (gmin stepping and source stepping with
       Sparse, ``optran``, gmin stepping with KLU), and the fixed sleep bench at five corners on
       the array without the gap and with it
     - about 90, estimated
   * - Read access at slow, 0 and 85 C, on the gapped array at CLKB offsets of 25.3, 25.5 and
       25.7 ns and on the committed circuit; the drawn array's and bitcell's sign-off on the
       gapped array
     - about 80, estimated
   * - ``make datasheet-runs``, ``make crossings`` and a clean-clone CI run, started on the
       committed circuit and stopped by the machine's restart
     - about 200, estimated
   * - ``make datasheet-runs`` and ``make model-corners`` on the present circuit, with the first
       six crossing runs (the commands of both targets run side by side)
     - 335
   * - The other 90 runs of ``make crossings`` and the table
     - 159
   * - The 40 mismatch samples at the default ``trtol`` on the present circuit, against the
       ``trtol=20`` runs of CI (``doc/tolerance.rst``), ngspice analysis time
     - 130

Four crossing runs that were stopped and started again when the job count was raised, about 30
CPU minutes, are not in these figures.

The clean-clone ``bash .ci/run`` of commit 918db5d, with an empty home folder and a copy of the
locked limits beside the clone, ran alone on the machine. It took 3,450 s (57.5 minutes) on 8
cores and 365 CPU minutes (21,791 s of user and 128 s of system time, from ``/usr/bin/time
-v``), and ended ``SIGNOFF PASS`` for ``signoff/issra.toml`` and ``signoff/issra_bitcell.toml``
and ``SIGNOFF OPEN`` for ``signoff/issra_array.toml``, whose missed row is pending. The
specification check of ``signoff/issra.toml`` took 2,558 s of it, its four planted faults 486 s,
and the array's specification check 375 s. The ngspice analysis time of each bench, summed from
the run logs of that run, is below beside the run of a55b89c, which shared the machine with
other simulations. The hold SNM figure is the sum of the samples' own durations, read from the
times of their files, and the model figure is the ngspice CPU that the bench prints.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, a55b89c
     - Minutes, 918db5d
   * - patterns, programs 1 to 3
     - 15
     - 152 (``trtol=20``, shared machine)
     - 112 (default ``trtol``)
   * - patterns, program 4
     - 2
     - 13
     - 15
   * - cell_mismatch
     - 40
     - 67
     - 58
   * - traffic
     - 1
     - 39
     - 22
   * - sleep
     - 5
     - 23 for four corners; sf stopped after 47
     - 4.0 (KLU for the awake start)
   * - wake
     - 1
     - 41
     - 15
   * - read_energy
     - 1
     - 14
     - 7.7
   * - read_access
     - 2
     - 19
     - 11
   * - write_decoder
     - 4
     - 7.1
     - 5.9
   * - model (ngspice CPU)
     - 1
     -
     - 7.0
   * - hold_snm
     - 300
     - about 70
     - about 48

The run's 365 CPU minutes are the lowest of any clean-clone run of the whole sign-off, against
501 for db28abb before the clocks ran in phase, but they miss the 320 CPU minutes that the
sign-off must fit and the 240 at which a 2-core machine would finish within CI's 120 minutes:
such a machine would need about three hours. The bench figures above add up to about 305
minutes; the planted faults, the drawn array's row, the netlists, the extraction, the Python
tests and the sequencer's flow make up the rest. The pattern runs are the largest part, at
7.5 CPU minutes each, and the wider truncation bound that would halve them stopped one of them
(``doc/failures/pattern-stop-at-trtol-20.md``). ``ci_cost`` stays in ``signoff/pending`` with
this figure, and the second bank, which the ISSRA architecture (section Cost) allows only
within the minutes that the single bank frees, is not built.

A second clean-clone ``bash .ci/run``, of commit 4bc8059, which differs from 918db5d only in
comments, in the array script's form (its GDS is the same on every layer, by an XOR of the two)
and in documents, ran alone on the machine as well. It took 3,666 s (61.1 minutes) and 391 CPU
minutes (23,328 s of user and 141 s of system time), with the same verdicts and the same value
for every row, and 6 to 10% more analysis time in every bench (patterns 135 minutes for all 17
runs, cell_mismatch 63, traffic 25, wake 16, read_access 12). No other simulation ran beside
it, so this is the spread of the same sign-off from run to run on this machine. The change
that led to it ran the layout script twice and the Python tests, under one CPU minute.

Port timing at the pins
-----------------------

The datasheet now says that the port timing table's times are taken at the inputs of the kit
buffers that drive the pins, and gives the lags and failing cases read at the pins. For that,
21 single runs of the search's decks (12 read decks of about 21 s and 9 write decks of about
27 s on an idle core, one of each run again alone to time it with ``/usr/bin/time``), the
netlists and word-line loads they include, and eight copies of one read deck run at once after
the CI run below took about 13 CPU minutes, outside CI. No bench, circuit or row of CI changed.

The clean-clone ``bash .ci/run`` of commit 48ba5b9, with an empty home folder and a copy of the
locked limits beside the clone, ran alone on a machine of 8 cores that is slower under load than
the one of the runs above. It ended with status 0 after 6,908 s (115.1 minutes, within 5 minutes
of CI's 120) and 735 CPU minutes (43,895 s of user and 219 s of system time, from
``/usr/bin/time -v``), with ``SIGNOFF PASS`` for ``signoff/issra.toml`` and
``signoff/issra_bitcell.toml``, ``SIGNOFF OPEN`` for ``signoff/issra_array.toml``, and the
figure of the runs of 918db5d and 4bc8059 in every row of the README's results table, at the
precision printed there. Its specification check of ``signoff/issra.toml`` took 5,115 s, its
four planted faults 939 s and the array's specification check 783 s. The ngspice analysis time of each bench, summed from its run
logs, was 1.7 to 2.2 times that of the run of 4bc8059: patterns 252 minutes for all 17 runs (a
slow pattern 1 run took 19,311 iterations and 842 s), cell_mismatch 106, traffic 47, wake 30,
read_access 27, read_energy 18, write_decoder 14 and sleep 10. On this machine one read deck of
the port timing search took 20.5 s alone and 27.8 to 32.9 s with eight copies at once, so the
cores slow by up to 1.6 times when all are busy, and the whole-macro decks more. The same
sign-off thus costs about twice as much here, and ``ci_cost`` stays in ``signoff/pending``.
