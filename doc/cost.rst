Simulation cost
===============

The whole macro holds 3,686 MOS devices on the schematic: 2,560 in the array, 200 in the write
decoder, 224 in the write drivers, 282 in the read decoder, 160 in the read buffers, 11 in the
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
