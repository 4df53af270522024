Design review
=============

The plan of ISSRA was read by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below names its failing case, its severity, the fix
that went into the plan, and the test or run that now covers it. A finding whose test is not
built yet says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The read-energy budget counted every line swing as CV\ :sup:`2`, although a falling line
       draws nothing from the supply. Recounted, the ratio reached 38% and, with the sequencer
       clocked on every read, 50 to 58%.
     - serious
     - Budget recounted on rising lines only, fixed energy per read capped and itemised, the
       sequencer clocked through the kit clock gate only while asleep or waking, QB load fixed
       at one ``sg13g2_inv_1`` input and 10 fF.
     - ``read_energy_ratio`` row. The read_energy bench prints ``fixed_pj``, ``random_pj`` and
       ``per_rise_pj`` beside ``ratio_pct``.
   * - R2
     - Sleep, wake and start-up benches that sleep for microseconds never reach the asleep
       state at slow and typical, and an operating point without imposed data leaves cells
       metastable, dragging VDDA down.
     - serious
     - The sleep, wake and hold_snm benches start from the sleeping operating point with every
       storage node imposed, check that the point holds the imposed data, run the clamp
       start-up for 200 ms with clocks stopped, and compare the rails with the point.
     - ``clamp_startup``, ``retention_current``, ``wake_time``, ``wake_first_read`` and the
       hold SNM rows. Project rows ``sleep_rails_settled`` and ``wake_rails_at_release`` fail
       past 10 mV. The sleep and hold_snm runs stop with an error when the operating point does
       not hold every cell.
   * - R3
     - A WEA latch parked closed through sleep powers up at 1 and writes a retained word when
       ISO falls.
     - serious
     - ISO clears the WEA and REB latches.
     - Wake bench: CLKA parked high, the WEA latch started at 1 by ``.ic``, all 256 bits read
       back after wake (project row ``wake_all_bits``).
   * - R4
     - A read accepted at the edge that samples SLEEP is cut by ISO, and a reset during sleep
       raises READY with SLEEP still high.
     - moderate
     - DRAIN state between READY and PERIPH_DOWN, SETTLE leaves for READY only with SLEEP low.
     - ``sequencer_bench`` row: the self-checking Icarus bench
       (``benches/sequencer/sequencer_tb.sv``) raises SLEEP at the edge of an accepted read and
       fails if ISO rises in that read's cycle, and asserts RST_N in every sleeping state with
       SLEEP released high and low, failing if READY rises with SLEEP high. The planted fault
       ``tests/faults/sequencer_settle_ignores_sleep.patch`` must fail that row. The
       transistor-level block deck (``make block-sequencer``) steps through both sequences.
   * - R5
     - The mismatch run sat at slow, where the write margin and the keeper fight are mild.
     - moderate
     - ``cell_mismatch`` runs 20 samples at sf and at fs. A project hold SNM row and goal run at
       fs, where the retention voltage is lowest.
     - ``cell_mismatch`` row, ``hold_snm_mean_fs`` row and ``hold_snm_4sigma_fs_mv`` goal.
   * - R6
     - CI misses its time once planted faults rerun their rows.
     - moderate
     - Faults aim at rows with few runs, pattern runs are trimmed to 17 cycles, and bench
       time limits follow the recorded cost.
     - CI duration and the recorded cost in ``doc/cost.rst``.
   * - R7
     - The read access and retention budgets assumed different read devices.
     - moderate
     - One read path: read inverter and transmission gate 0.30 um wide in ``issra_bitcell``,
       used by every bench.
     - ``read_access`` and ``retention_current`` rows on the same netlist.
   * - R8
     - Word lines held for the whole high phase collide across adjacent cycles when CLKB leads
       CLKA.
     - moderate
     - The collision rule covers any two same-word accesses whose word-line pulses overlap.
       Benches run CLKB a quarter period behind CLKA and never read the word written in the
       same cycle.
     - Traffic bench (the stimulus generator refuses a same-cycle collision); the collision
       window in the timing section of ``doc/datasheet.rst``.
   * - R9
     - The power row excluded the sequencer.
     - minor
     - Power and read energy are measured on VDD of the whole macro, sequencer included.
     - ``power`` and ``read_energy_ratio`` rows (traffic and read_energy benches run
       ``issra_top``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The fixed items of the read-energy budget add up to 0.145 pJ, giving a ratio near 36%,
       and a bench that averages 12 random reads lets the seed move the ratio by 1.5 points.
     - serious
     - Fixed energy per read budgeted at 0.12 pJ. The random reads are chosen, by a bounded
       search with a fixed seed, to raise exactly the expected 45 bitlines and toggle the
       expected 24 address bits in 12 reads, and to end on the repeated word.
     - ``read_energy_ratio`` row; ``tests/cases/read_energy.toml``.
   * - S2
     - Input pins held high during sleep can feed the collapsed VDDP through a latch's
       transmission gate, and a bench with inputs low never shows it.
     - moderate
     - Every input pin reaches only transistor gates. The sleep bench holds every address and
       data pin high and adds the current entering through the pins to the retention figure.
     - ``retention_current`` row (the sleep bench prints ``pin_current_na``).

Review of the first cut
-----------------------

The first whole-macro cut was read at a design review as a whole: its leaf netlists, decks,
measurements, open items and a clean-clone CI run, with single-deck reruns of the runs that
stopped.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every fs pattern run stopped with "timestep too small" 0.7 to 1.2 ns after a rising CLKA
       edge, at the same time point whatever the solver, on the CLKA net, which carried only
       gate capacitance. The periphery had no estimated wire load at all.
     - serious
     - Every periphery net that crosses the macro carries its estimated wire capacitance from
       its length at 0.2 fF/um: the CLKA and CLKB spines, address, enable and data pins,
       predecode lines, ISO, READY, PERIPH_OFF, ARRAY_OFF and the QB routes
       (``spice/issra_core.sp``, ``spice/issra_top.sp``, the two decoder schematics).
     - ``patterns`` row at all five corners and ``cell_mismatch`` row in all 40 samples, at
       reltol 1e-4, which three sf samples needed after the wire loads were in
       (``doc/failures/traffic-timestep-too-small.md``).
   * - C2
     - The collapsed periphery settled in another subthreshold state than the imposed sleeping
       point, so VDDP ended 18 to 56 mV away and the wake bench started from a point that a
       real sleep does not reach.
     - moderate
     - PERIPH_OFF also discharges VDDP through an NMOS driven from VDD, so the sleeping
       periphery has exactly one state. The periphery header is 40 um at L 0.26 um, so that it
       leaks 22 nA at fast with the whole supply across it.
     - Project rows ``sleep_rails_settled`` (every corner) and ``wake_rails_at_release``;
       ``retention_current`` and its stretch row.
   * - C3
     - A clean-clone CI run took 36.7 minutes on 8 cores before any layout check.
     - moderate
     - Cost measured on a clean clone with the layout's checks included and recorded. The
       awake benches use ngspice's KLU solver, which cut a whole-macro run by about 40%.
     - ``doc/cost.rst`` with clean-clone CI runs of 58.3 to 65.4 minutes on 8 cores, and 73.4
       minutes after the write driver change (commit 901e0ae), against the 30-minute aim, and
       three recorded attempts in ``doc/attempts/ci-cost.md`` (``ci_cost`` stays in
       ``signoff/pending`` as missed).
   * - C4
     - The block decks were copied once per corner, so a fix to one missed the others.
     - minor
     - One deck per block, with the corner chosen when it runs (``make block-read_path
       CORNER=fast``).
     - ``make crossings``, which runs the same decks at every crossing (``doc/crossings.rst``).
   * - C5
     - The whole-macro decks computed their stop time from a clock offset known only to the
       stimulus generator.
     - minor
     - The generated stimulus sets ``tstop`` from the sampling time of the last read.
     - ``tests/test_stimulus.py`` (the stop follows a changed offset) and the readback, which
       fails on a read outside the run.

Review of the datasheet characterisation
----------------------------------------

The setup and hold search of both ports, made for the datasheet, was read as a review of the
port timing. The circuit changed by it went through the same runs as every other cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At slow, DA changed at any time during the high phase of CLKA was written over the word
       of the rising edge, because the write driver's latch reopened at the falling edge and
       moved the bitline 0.7 ns before the word line was off. A controller launching DA on the rising edge would
       corrupt every word, and no bench changed DA before the falling edge.
     - serious
     - The driver's latch is clocked by NOR(CLKA, delayed CLKA), so it closes at the rising
       edge as before and reopens only after every WWL is off
       (``doc/failures/write-data-race-at-falling-clka.md``).
     - DA hold search of ``make datasheet-runs`` (``issra/port_timing.py``, which checks the
       stored word 4 ns after the falling edge); ``patterns``, ``traffic`` and
       ``cell_mismatch`` rows on the changed driver.
   * - D2
     - Setup times were taken at buffer inputs, not pins; at the pins, DA changed at the CLKA
       edge writes the old word. Power-up RST_N was not asked for.
     - moderate
     - Datasheet states both.
     - Pin-timed runs, slow and fast, outside CI.

Review of the signed-off macro
------------------------------

The macro with every row met was read again as a whole (leaf netlists, layout scripts, decks,
model bench, datasheet and pending list, with a clean-clone CI run and single-bench reruns), and
the byte-write stage of the plan was reviewed with it. M2 and W2 to W4 belong to that stage, which
is now built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Odd columns are mirrored, so paired read bitlines run side by side. The read access bench
       read only 0xFFFF after 0x0000, where every bitline moves the same way. With 0x5555 and
       0xAAAA the core reads in 3.206 ns at slow, 0 C and 2.877 ns at 85 C, against 2.669 and
       2.420 ns, and the 3 ns stretch row is missed.
     - serious
     - The read access bench reads the critical word with the pairs moving apart and together
       in every run and reports the worse. Three layouts were tried
       (``doc/attempts/read-access-stretch.md``). Unmirrored columns met the stretch on the
       bench but face each read bitline with a write bitline that the write port moves at its
       own time, so the mirrored array stays.
     - ``read_access`` row (``access_apart_ns``, ``access_together_ns``);
       ``tests/test_readback.py``; ``read_access_stretch`` in ``signoff/pending``.
   * - M2
     - Each write driver carries its own 8 um delay device, which raised the fixed write
       energy from 0.089 to 0.557 pJ.
     - moderate
     - One timer in the write decoder holds all 16 data latches shut until a copy of the far
       byte's word-line driver, with half its pull-down, has fallen into a copy of the far
       byte's load, and each driver's delay device and its two inverters are gone. The fixed
       write energy at typ went from 0.60 to 0.208 pJ (model bench of CI), and the latches reopen
       0.29 to 0.78 ns after the last word line is below 0.3 V (write decoder bench, lumped
       lines) and 0.24 to 0.65 ns with two whole rows (port timing write deck, first detector).
     - ``write_timer_margin`` row (``write_decoder`` bench, slow, fast, sf, fs); patterns 1 and 2,
       which race the timer at every corner; the model bench's write terms.
   * - M3
     - The model's read energy came from reads in which every bitline moves together, so a
       falling bitline was booked at 0.010 pJ against 0.018 pJ from a fit to single reads.
     - moderate
     - The model bench fits its energy parameters to 14 reads with mixed rising, falling and
       still bitlines, with the pairs apart and together, and carries a pair term.
     - ``model_agreement`` and ``model_access_4sigma_typ`` rows (model bench);
       ``tests/test_model.py``.
   * - M4
     - The sign-off cost about 560 CPU minutes and would not finish on a 2-core machine. At
       reltol 1e-3 the sf mismatch samples stopped in the bench's CLKA buffer.
     - serious
     - Every whole-macro deck takes a 5 ns maximum step. The stops were traced to the CLKA
       net, and the pins keep the sg13g2_buf_1 and Gear integration
       (``doc/tolerance.rst``). No bench agreed with reltol 1e-4 at a looser tolerance to the
       digits quoted, so all stay at 1e-4.
     - ``doc/tolerance.rst``; ``doc/cost.rst``; ``ci_cost`` in ``signoff/pending``.
   * - M5
     - The model bench wrote its decks as Python strings, beside a separate read path deck.
     - minor
     - The loads, path and write simulations are decks under ``benches/model/``, and
       ``benches/blocks/read_path.sp`` is the one read path deck of the model bench and of
       ``make crossings``. The Python assembles the model from the figures that they print.
     - ``model`` bench; ``make block-read_path``; the read path rows of ``doc/crossings.rst``.
   * - W1
     - Every bench changed its inputs 10 ns after the falling clock edge, so no bench raced
       the latches that reopen at that edge against the word line.
     - serious
     - Every input changes 0.5 ns after its rising clock edge in every whole-macro bench. At
       fast this stopped the pattern runs where the write latches reopen, until the latch
       reopened on a sharp edge (``doc/failures/write-latch-slow-reopening-edge.md``). The
       shared timer (M2) now gives that edge. It copies the far byte's driver and load, and the
       port timing search's write deck drives two whole rows, each with its near and far word
       line, and 16 drivers with the pin wires, at slow, fast, sf and fs.
     - ``patterns``, ``traffic``, ``read_energy``, ``cell_mismatch``, ``read_access`` and
       ``wake`` rows; ``tests/test_stimulus.py``; the port timing tables of the datasheet
       (``make datasheet-runs``).
   * - W2
     - The byte-write pattern as first planned leaves most masked cells untested.
     - moderate
     - Every word starts at the complement of its address-in-data word, so every enabled cell
       flips and every masked cell faces bitlines driven against it, and a project row holds
       program 4 at sf and fast. The slip of one near-byte driver fed from the far byte's
       predecode line is planted and caught by the write decoder bench.
     - ``patterns_byte_write`` row (patterns program 4, sf and fast); ``write_byte_select`` row
       and the planted fault ``tests/faults/wwl_driver_wrong_byte.patch``;
       ``tests/test_stimulus.py``.
   * - W3
     - The wake bench cannot start an enable latch high, so a missing ISO clear on a second
       enable latch would pass.
     - moderate
     - The write decoder bench starts awake with CLKA high and both enable latches at 1,
       pulses ISO, and fails if any WE or write word line is above 0.3 V after ISO falls.
     - ``write_enable_iso_clear`` row (``write_decoder`` bench, slow, fast, sf, fs).
   * - W4
     - The byte-write stage is not paid for, and a second bank on transistors would overrun CI.
     - moderate
     - Program 4 runs at sf and fast only, and the write decoder bench costs about 1.6 CPU
       minutes a corner. The second bank is planned as two signed-off macros behind a
       synthesised wrapper and is not built.
     - ``doc/cost.rst``; ``ci_cost`` in ``signoff/pending``.

Review of the byte-write macro and of the second bank's plan
--------------------------------------------------------------

The byte-write macro was read again as a whole, with single-bench runs on scratch copies for the
savings, and the plan of the second bank (ISSRA-32) was reviewed with it. P1 to P8 belong to the
single bank and are built. B1 to B5 belong to ISSRA-32, which is not built yet, so they stand in
``signoff/pending`` under ``second_bank``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The clean-clone sign-off cost about 500 CPU minutes, so a 2-core machine would not finish
       it within CI's 120 minutes, and a second bank had no room.
     - serious
     - The pattern programs and the mismatch samples run with CLKA and CLKB in phase, and the
       mismatch samples with ``trtol=20``, at reltol 1e-4. The traffic bench keeps CLKB a quarter
       period behind CLKA. The pattern runs keep the default ``trtol``, because pattern 3 at slow
       stopped at ``trtol=20``, and so do traffic and read_energy, which moved a quoted digit,
       and read_access, which moved 10 ps. The clean-clone run of 918db5d took 365 CPU minutes,
       against 501 before, and misses the 320 that it must fit and the 240 that it aims at.
     - ``doc/tolerance.rst`` (run-by-run comparison of the 40 mismatch samples, and the pattern
       stop); ``doc/cost.rst`` (CPU minutes of the clean-clone run, bench by bench); ``ci_cost``
       in ``signoff/pending``.
   * - P2
     - The drawn array's own row read every bitline moving together. With column 14 rising while
       its pair fell it took 1.252 ns at slow against 1.1 ns.
     - serious
     - The array bench reads every bitline together, the pairs apart, and the pairs apart with
       the write bitlines moving inside the read, and the row judges the worst. Unmirrored
       columns were tried and are slower (1.551 ns at slow). A 1 um gap inside each mirrored pair
       is drawn and takes the row from 1.378 to 1.131 ns at slow; it is still missed by 0.031 ns,
       and its limit is unchanged.
     - ``array_read_delay`` row of ``signoff/issra_array.toml``;
       ``doc/attempts/array-read-worse-case.md``; ``issra_array:spec:array_read_delay`` in
       ``signoff/pending``.
   * - P3
     - The rising read waited for RWLB, which an inverter made from RWL 0.35 ns after RWL rose.
     - moderate
     - RWLB is a NAND of the row's predecode lines on VDD, beside the row NAND, so it falls a
       stage ahead of RWL. The path split before and after is in the read access stretch
       record. With the gap of P2 drawn, the stretch of 3 ns at slow is met at 0 and 85 C.
     - ``read_access`` and ``read_access_fast_stretch`` rows; the planted RWL driver fault still
       caught by ``model_access_4sigma_typ``.
   * - P4
     - No bench moved a write bitline inside a read, so unmirrored columns could be neither taken
       nor ruled out.
     - moderate
     - The read access bench adds a third case: CLKB 25.5 ns behind CLKA, the slowest of the
       offsets tried on the gapped array at slow, 0 C (25.1 ns on the array without the gap), and
       DA moving as the read data, so every write bitline edge lands inside the read against the
       RBL beside it. The bench prints where the WBLB edge and the RBL crossed half supply.
       Unmirrored columns read 0.25 ns slower in that case and were not taken; the gapped pairs
       read fastest and are drawn.
     - ``read_access`` rows (``access_write_edge_ns``, ``write_edge_wblb_ns``,
       ``write_edge_rbl_ns``); ``tests/test_stimulus.py``; ``tests/test_readback.py``.
   * - P5
     - The mismatch program kept the written word on DA, so a timer copy that reopened the
       latches early rewrote the same data and no sample could fail.
     - moderate
     - The mismatch program writes row 15 and then row 14 with the complement in the next
       cycle, both bytes enabled and both rows on one high predecode line, and reads both. A
       read of row 13 sets the bitlines between, so every read flips every bitline.
     - ``cell_mismatch`` row and the project row ``cell_mismatch_all_bits`` (64 of 64 bits,
       20 samples at sf and at fs).
   * - P6
     - The write decoder rows named fs as the corner of the smallest timer margin, where the
       bench gives it at fast.
     - minor
     - The reason text names fast, and the write decoder deck is among the crossing blocks of
       ``make crossings``.
     - ``write_timer_margin`` row; the write decoder rows of ``doc/crossings.rst`` (``make
       crossings`` on the present circuit, 96 of 96 runs passed).
   * - P7
     - The datasheet's power, retention and port timing figures, the crossing table and the
       write path crossing deck lagged the circuit, and the loads of the two write word lines
       were typed in three places.
     - minor
     - The write path deck launches its inputs 0.5 ns after the rising edge with single-byte and
       whole-word writes, the write decoder deck is among the crossing blocks, and the loads of
       every write word line come from the extracted array through ``issra/array_loads.py``,
       which also checks the timer's copy load against them. ``make datasheet-runs``, ``make
       model-corners`` and ``make crossings`` were run on the present circuit, and the datasheet
       and the crossing table name those runs.
     - ``tests/test_array_loads.py``; ``doc/datasheet.rst``; ``doc/crossings.rst``.
   * - P8
     - The hold SNM bench wrote its two decks as Python strings.
     - minor
     - The sleeping array and the butterfly are plain decks under ``benches/hold_snm/``, and
       the Python writes only the imposed nodes and the rail. The figures did not move.
     - hold SNM rows and goals.
   * - B1
     - A bank not accessed still follows the pins.
     - serious
     - Planned: the wrapper gates the address and data into each bank.
     - Not built (``second_bank`` in ``signoff/pending``).
   * - B2
     - The two-bank runs as first planned cost 90 to 130 CPU minutes.
     - serious
     - Planned: short runs, each costed before its row goes in, within 80 CPU minutes.
     - Not built (``second_bank``).
   * - B3
     - The first program 5 left each bank holding one word.
     - serious
     - Planned: four words a bank at low addresses 1, 2, 4 and 8.
     - Not built (``second_bank``).
   * - B4
     - No two-bank run checks data with unaligned clocks.
     - moderate
     - Planned: a two-bank traffic run with CLKB a quarter period behind CLKA.
     - Not built (``second_bank``).
   * - B5
     - QB falls when the bank last read goes to sleep.
     - minor
     - Planned: the pin table says so.
     - Not built (``second_bank``).
