Simulation tolerance
====================

The benches run at the ``[spice]`` options of the sign-off configuration, ``reltol=1e-4
method=gear klu``, which signoff writes into the header of every deck that it assembles. The
whole-macro decks take ``.tran 0.5n {tstop} 0 5n``, so idle stretches are crossed in steps of
up to 5 ns. Every figure below comes from the schematic periphery with the extracted array, from
``signoff sim signoff/issra.toml BENCH --corner CORNER [--at pattern=N] [--samples N] -j 1`` or
from a copy of the deck that such a run assembled, run by ngspice with the same header. CPU
seconds are ngspice's own analysis time (``rusage``), taken with up to three runs sharing the
machine with other work.

Setting a deck's own tolerance
------------------------------

A deck can set its own tolerance with a ``.options`` line. ngspice applies the option lines in
the order in which they appear, and the deck's lines follow the header, so the deck's value takes
effect. You can check this with the ``option`` command in the control section of a copy of the
run deck. In copies with the header at ``reltol=1e-4`` and ``.options reltol=1e-3`` or
``reltol=3e-4`` ahead of the ``.tran`` line, ngspice reported ``reltol (current) = 0.001`` and
``0.0003``. A small RC deck with the two lines the other way round took the later value as well.
Note that ``echo $reltol`` prints the header's value, so it cannot serve as the check.

Clock drive and integration method
----------------------------------

Every stop met on the whole macro reads "timestep too small" and names ``xbclka.net1``, the
inner node of the bench's CLKA buffer. The step falls by factors of 8 down to 6.25e-21 s, which
is ngspice's cut after a failed Newton iteration, so these are convergence failures and not
truncation error limits. ngspice names the first node in its matrix order that fails the
convergence test.

The first 6 ns of cell_mismatch sample 1 at sf stop the same way at reltol 1e-3, 1.52 ns into
the run while the periphery settles from its ``.ic`` values, so that short run was used to sort
the candidates. With a 1e12 ohm resistor placed on CLKA ahead of the buffer, so that CLKA is
numbered first, the same stop named ``clka``, and a 2 fF capacitor added on ``xbclka.net1`` left
the stop within 3 ps of its time. The buffer's inner node is therefore only the first failing
node of a net whose trouble is the CLKA pin. CLKA sits within millivolts of ground when it
stops, where the test allows 1 uV plus reltol times the node voltage, and each write kicks it
back through the 16 latch clocks and the write decoder.

.. list-table:: cell_mismatch, sf, sample 1, first 6 ns
   :header-rows: 1

   * - Setting
     - Result
     - Newton iterations
     - Time points
     - CPU s
   * - Gear, reltol 1e-4
     - ran through
     - 413
     - 97
     - 10
   * - Gear, reltol 3e-4
     - ran through
     - 303
     - 68
     - 6
   * - Gear, reltol 1e-3
     - stopped at 1.525 ns
     - 1,366
     - 46
     - 27
   * - Gear, reltol 1e-3, transient iteration limit 100
     - stopped at 1.525 ns
     - 1,366
     - 46
     - 29
   * - Gear, reltol 1e-3, voltage-based truncation (``newtrunc``)
     - stopped at 1.525 ns
     - 1,366
     - 46
     - 25
   * - trapezoidal, reltol 1e-3
     - stopped at 1.764 ns
     - 1,344
     - 41
     - 26
   * - Gear of order 1, reltol 1e-3
     - ran through
     - 485
     - 112
     - 11
   * - Gear, reltol 1e-3, ``trtol=1``
     - ran through
     - 365
     - 87
     - 8
   * - Gear, reltol 1e-3, CLKA behind an sg13g2_buf_4
     - stopped at 1.403 ns
     - 1,350
     - 45
     - 26
   * - Gear, reltol 1e-3, no mismatch on the CLKA buffer
     - ran through
     - 228
     - 50
     - 5
   * - Gear, reltol 1e-3, no mismatch at all
     - ran through
     - 202
     - 48
     - 5

The CLKA buffer's own mismatch draw is ordinary (threshold shifts of 5.4 and 1.5 mV on the PMOS
and 11.6 and -6.8 mV on the NMOS, lengths within 2.5% of drawn). Which setting runs through
changes with any change of the step sequence or of the draws.

The whole runs decide. With the sg13g2_buf_1 on CLKA, reltol 1e-4 and the 5 ns maximum step,
every pattern run at fast stopped, programs 1 and 2 at 46.32 ns, 1.2 ns after the first falling
CLKA edge, where the latches reopen and VDDP dips by about 120 mV, and program 3 at 246.3 ns. A
copy of pattern 1 with the 0.5 ns maximum step ran through, from a state that matched the
stopped run to five digits on every probed node at 46.3 ns, and so did pattern 2, but pattern 3 with the
0.5 ns maximum step stopped at 246.3 ns as before, 1.2 ns after a falling CLKA edge. A copy of
pattern 1 with trapezoidal integration stopped at 46.32 ns as well. The last signed-off benches
differ from these runs in the maximum step and in the inputs, which then changed 10 ns after the
falling clock edge, so the fast stops come with the inputs launched 0.5 ns after the rising
edge.

An sg13g2_buf_4 on CLKA gives pin edges of 59 ps falling and 76 ps rising (90% to 10% and back,
fast), against 190 ps and 248 ps behind the buf_1, and holds the kick of the write after the
stop to -1.0 to +1.3 mV, against -3.1 to +4.9 mV. With it the fast pattern 1 run read every
bit, but pattern 1 at fs, which reads every bit behind the buf_1, stopped at 446.8 ns, and
traffic at typ stopped at 1,246 ns, 1.7 and 1.2 ns after a falling CLKA edge.

.. list-table:: patterns and traffic, Gear unless stated, 5 ns maximum step
   :header-rows: 1

   * - Bench, corner, program, CLKA drive, setting
     - Result
     - Newton iterations
     - Time points
     - CPU s
   * - patterns, typ, 1, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 30,074
     - 7,572
     - 718
   * - patterns, typ, 1, buf_1, reltol 3e-4
     - stopped at 246.5 ns
     - 7,112
     - 1,421
     - 172
   * - patterns, typ, 1, buf_1, reltol 1e-3
     - stopped at 96.57 ns
     - 2,725
     - 339
     - 66
   * - patterns, typ, 1, buf_1, trapezoidal, reltol 1e-3
     - stopped at 21.53 ns
     - 1,642
     - 80
     - 42
   * - patterns, typ, 1, buf_4, reltol 1e-4
     - 256 of 256 bits
     - 30,705
     - 7,834
     - 819
   * - patterns, typ, 1, buf_4, reltol 3e-4
     - stopped at 446.2 ns
     - 12,503
     - 2,727
     - 278
   * - patterns, typ, 1, buf_4, reltol 1e-3
     - stopped at 46.47 ns
     - 798
     - 180
     - 21
   * - patterns, fast, 1, buf_1, reltol 1e-4
     - stopped at 46.32 ns
     - 2,683
     - 384
     - 67
   * - patterns, fast, 2, buf_1, reltol 1e-4
     - stopped at 46.32 ns
     - 2,682
     - 384
     - 56
   * - patterns, fast, 3, buf_1, reltol 1e-4
     - stopped at 246.3 ns
     - 9,137
     - 2,036
     - 203
   * - patterns, fast, 1, buf_1, trapezoidal, reltol 1e-4, first 60 ns
     - stopped at 46.32 ns
     - 2,346
     - 289
     - 54
   * - patterns, fast, 1, buf_1, reltol 1e-4, 0.5 ns maximum step, first 60 ns
     - ran through
     - 2,159
     - 567
     - 53
   * - patterns, fast, 1, buf_1, reltol 1e-4, 0.5 ns maximum step
     - 256 of 256 bits
     - 31,707
     - 8,545
     - 734
   * - patterns, fast, 2, buf_1, reltol 1e-4, 0.5 ns maximum step
     - 256 of 256 bits
     - 31,697
     - 8,545
     - 773
   * - patterns, fast, 3, buf_1, reltol 1e-4, 0.5 ns maximum step
     - stopped at 246.3 ns
     - 9,835
     - 2,324
     - 238
   * - patterns, fast, 1, buf_4, reltol 1e-4
     - 256 of 256 bits
     - 30,849
     - 7,944
     - 816
   * - patterns, fs, 1, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 29,780
     - 7,520
     - 702
   * - patterns, typ, 2, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 30,105
     - 7,578
     - 754
   * - patterns, typ, 3, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 28,742
     - 7,257
     - 709
   * - patterns, sf, 1, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 29,870
     - 7,556
     - 749
   * - patterns, sf, 2, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 29,942
     - 7,572
     - 739
   * - patterns, sf, 1, buf_4, reltol 1e-4
     - 256 of 256 bits
     - 30,395
     - 7,711
     - 843
   * - patterns, slow, 1, buf_4, reltol 1e-4
     - 256 of 256 bits
     - 32,359
     - 8,227
     - 728
   * - patterns, slow, 2, buf_1, reltol 1e-4
     - 256 of 256 bits
     - 31,005
     - 7,824
     - 708
   * - patterns, fs, 1, buf_4, reltol 1e-4
     - stopped at 446.8 ns
     - 16,973
     - 3,989
     - 385
   * - patterns, fast, 3, buf_4, reltol 1e-4
     - stopped at 446.2 ns
     - 16,584
     - 3,964
     - 393
   * - traffic, typ, buf_1, reltol 1e-4
     - stopped at 1,196 ns
     - 43,369
     - 10,569
     - 996
   * - traffic, typ, buf_4, reltol 1e-4
     - stopped at 1,246 ns
     - 45,989
     - 11,372
     - 1,029

The stronger buffer therefore moves the stops and does not remove them, so every pin, CLKA
included, keeps its sg13g2_buf_1, the drive of the signed-off benches, with its slower and
therefore more pessimistic clock edge against the inputs launched 0.5 ns after it. The benches
keep Gear integration of order 2. Trapezoidal integration stopped in every whole run that was
tried with it, at typ 75 ns before Gear did, and Gear of order 1 at 1e-3 took more Newton
iterations and time points than order 2 at 1e-4.

The stops at reltol 1e-4 came with the inputs launched at the rising edge, and they sit where
the write drivers' latches reopen. Their cause was in the circuit: the latch reopened on the
slow edge of the 8 um delay device, with its input and its keeper fighting
(``doc/failures/write-latch-slow-reopening-edge.md``). With two inverters after that device the
fast pattern runs went through with the sg13g2_buf_1 on CLKA, the 5 ns maximum step and Gear at
reltol 1e-4 (``signoff sim signoff/issra.toml patterns --corner fast -j 3``).

.. list-table:: patterns, fast, after the write driver change
   :header-rows: 1

   * - Program
     - Result
     - Newton iterations
     - Time points
     - CPU s
   * - 1
     - 256 of 256 bits
     - 29,552
     - 7,498
     - 767
   * - 2
     - 256 of 256 bits
     - 29,531
     - 7,494
     - 765
   * - 3
     - 256 of 256 bits
     - 28,656
     - 7,300
     - 745

The tables above that end in a stop were made before that change, and the looser settings were
not run again after it.

Looser tolerance by bench
-------------------------

A bench may run at a looser tolerance only where every figure that it prints and that the
documents quote agrees with its reltol 1e-4 run to the digits quoted, at every corner and sample
that it runs in CI.

patterns
   Stays at reltol 1e-4. At typ, pattern 1 stopped at 3e-4 and at 1e-3, with either CLKA
   drive, so no looser setting can be shown at every corner. Note that at 1e-4 every fast run
   stops with the 5 ns maximum step, and pattern 3 also with the 0.5 ns step, so the patterns
   row is not measured at fast. These stops came with CLKB a quarter period behind CLKA. The
   pattern runs now take both clocks in phase and a wider truncation bound (see Clocks in phase
   and a wider truncation bound), and every fast run goes through.

cell_mismatch
   Stays at reltol 1e-4. The sf samples stop at 1e-3, as the first table shows. The samples now
   take both clocks in phase and ``trtol=20``, as the pattern runs do.

traffic
   Stays at reltol 1e-4 and the default ``trtol``. It writes through the same event that stops
   the pattern runs, so no looser reltol was tried. Note that at 1e-4 it stopped as well, at
   1,196 ns behind the buf_1, in the runs of this section. With ``trtol=20`` the power moved
   from 20.28 to 20.21 uW, across its quoted digit.

read_energy
   Stays at reltol 1e-4 and the default ``trtol``. CLKA stays low throughout, and the run went
   through at 3e-4 and at 1e-3, but at both the energies differ in the quoted digits. With
   ``trtol=20`` the fixed energy moved from 0.145 to 0.144 pJ.

wake
   Stays at reltol 1e-4 and the default ``trtol``. The run went through at 1e-3, but the wake
   time moved across its quoted last digit. With ``trtol=20`` it read 150.34 ns and every bit,
   and saved about 30% of the iterations, which is under 5 CPU minutes, so the deck was left
   as it was.

sleep
   Stays at reltol 1e-4. No looser run was made.

read_access
   Stays at reltol 1e-4 and the default ``trtol``. ``trtol=20`` moved the access time at slow,
   0 C from 3.2695 to 3.2796 ns, across a quoted digit.

.. list-table:: read_energy, typ, CLKA behind buf_4 and held low
   :header-rows: 1

   * - Setting
     - Bits
     - Same word, pJ
     - Random words, pJ
     - Per rising bitline, pJ
     - Ratio, %
     - Newton iterations
     - Time points
     - CPU s
   * - reltol 1e-4
     - 384 of 384
     - 0.141525
     - 0.453048
     - 0.0830729
     - 31.2384
     - 20,899
     - 5,702
     - 597
   * - reltol 3e-4
     - 384 of 384
     - 0.140907
     - 0.451423
     - 0.0828043
     - 31.2139
     - 14,623
     - 3,974
     - 340
   * - reltol 1e-3
     - 384 of 384
     - 0.141196
     - 0.448705
     - 0.0820025
     - 31.4673
     - 9,808
     - 2,595
     - 316

.. list-table:: wake, slow, CLKA behind buf_4 and parked high
   :header-rows: 1

   * - Setting
     - Wake, ns
     - Rail error, mV
     - WEA latch peak, mV
     - First read, bits
     - Bits after wake
     - Newton iterations
     - Time points
     - CPU s
   * - reltol 1e-4
     - 150.343
     - 0.26474
     - 15.133
     - 16 of 16
     - 256 of 256
     - 20,430
     - 5,323
     - 1,126
   * - reltol 1e-3
     - 150.361
     - 0.26452
     - 14.391
     - 16 of 16
     - 256 of 256
     - 10,188
     - 2,327
     - 503

.. list-table:: cell_mismatch at reltol 1e-4
   :header-rows: 1

   * - Corner, sample, CLKA drive
     - Bits
     - Access, ns
     - Newton iterations
     - Time points
     - CPU s
   * - sf, 1, buf_1
     - 32 of 32
     - 2.1804
     - 6,870
     - 1,727
     - 150
   * - sf, 2, buf_1
     - 32 of 32
     - 2.21027
     - 6,970
     - 1,737
     - 168
   * - sf, 1, buf_4
     - 32 of 32
     - 2.1804
     - 6,940
     - 1,757
     - 149
   * - sf, 2, buf_4
     - 32 of 32
     - 2.21027
     - 6,897
     - 1,757
     - 142
   * - fs, 1, buf_4
     - 32 of 32
     - 2.21152
     - 6,851
     - 1,730
     - 159
   * - fs, 2, buf_4
     - 32 of 32
     - 2.22458
     - 6,965
     - 1,776
     - 155

Clocks in phase and a wider truncation bound
--------------------------------------------

A whole-macro run spends its time points in bursts at the clock edges, and with CLKB a quarter
period behind CLKA it has four bursts a cycle. The pattern programs and the mismatch samples now
run with CLKA and CLKB in phase, so the two ports share their bursts. That is also their harsher
case: both ports' word lines, latches and clock spines switch together, and every write
bitline edge lands while the read bitlines are held by their keepers. The traffic bench keeps
CLKB a quarter period behind CLKA for unaligned clocks and the collision rule.

``trtol`` scales only the truncation error bound of the time step. The Newton convergence test,
which stopped the sf samples at reltol 1e-3, stays at reltol 1e-4, so ``trtol=20`` (default 7)
widens the step between edges without loosening the solution at each point. The pattern and
mismatch decks set it with their own ``.options`` line, which follows the header.

The mismatch table below compares the two settings run by run on the present circuit, with the
1 um gap inside each column pair drawn: the default ``trtol`` from ``signoff sim
signoff/issra.toml cell_mismatch --corner sf,fs -j 4`` on a scratch clone of commit 6227154
whose mismatch deck lacks the ``.options`` line, and ``trtol=20`` from the clean-clone CI run of
918db5d in ``doc/cost.rst``. Both runs are in phase, on the schematic periphery with the
extracted array. The figures that the documents quote are the bits read correctly and, for the
patterns, the worst margin of a sampled QB from half supply. The mismatch samples also print
their access time, which the documents do not quote. An earlier comparison of the same 40
samples on the array without the gap gave the same bits and moved the access time by at most
16 ps.

cell_mismatch
   Every one of the 40 samples read 64 of 64 bits at both settings. The access time, which the
   documents do not quote, moved by at most 14 ps. The 40 samples took 214,809 Newton iterations
   at the default and 155,670 at ``trtol=20`` (28% fewer). The CPU seconds in the table are not
   comparable between the columns, because the default runs shared the machine with up to
   fourteen other simulations and the CI run with the other runs of the sign-off. The mismatch
   decks take ``trtol=20``.

.. list-table:: cell_mismatch, in phase, reltol 1e-4, default ``trtol`` against ``trtol=20``
   :header-rows: 1

   * - Run
     - Bits, default / 20
     - Access, ns, default / 20
     - Newton iterations, default / 20
     - CPU s, default / 20
   * - sf sample 1
     - 64 / 64
     - 1.75148 / 1.75684
     - 5,474 / 3,933
     - 237 / 91
   * - sf sample 2
     - 64 / 64
     - 1.78403 / 1.78981
     - 5,427 / 3,948
     - 231 / 93
   * - sf sample 3
     - 64 / 64
     - 1.78773 / 1.79312
     - 5,473 / 3,966
     - 215 / 91
   * - sf sample 4
     - 64 / 64
     - 1.76263 / 1.76356
     - 5,577 / 3,905
     - 234 / 88
   * - sf sample 5
     - 64 / 64
     - 1.77601 / 1.78056
     - 5,479 / 3,980
     - 242 / 91
   * - sf sample 6
     - 64 / 64
     - 1.83603 / 1.8394
     - 5,495 / 3,997
     - 226 / 92
   * - sf sample 7
     - 64 / 64
     - 1.81211 / 1.81702
     - 5,519 / 3,973
     - 221 / 88
   * - sf sample 8
     - 64 / 64
     - 1.76686 / 1.77473
     - 5,494 / 3,931
     - 231 / 87
   * - sf sample 9
     - 64 / 64
     - 1.76193 / 1.76683
     - 5,546 / 3,951
     - 227 / 87
   * - sf sample 10
     - 64 / 64
     - 1.8133 / 1.82009
     - 5,548 / 4,011
     - 218 / 89
   * - sf sample 11
     - 64 / 64
     - 1.78646 / 1.79308
     - 5,473 / 3,978
     - 208 / 88
   * - sf sample 12
     - 64 / 64
     - 1.77982 / 1.78373
     - 5,462 / 4,037
     - 207 / 89
   * - sf sample 13
     - 64 / 64
     - 1.77987 / 1.78486
     - 5,445 / 3,921
     - 202 / 86
   * - sf sample 14
     - 64 / 64
     - 1.7906 / 1.79555
     - 5,469 / 3,922
     - 202 / 88
   * - sf sample 15
     - 64 / 64
     - 1.80476 / 1.81161
     - 5,464 / 4,016
     - 182 / 90
   * - sf sample 16
     - 64 / 64
     - 1.81054 / 1.81594
     - 5,572 / 3,958
     - 209 / 87
   * - sf sample 17
     - 64 / 64
     - 1.76807 / 1.77316
     - 5,454 / 3,959
     - 188 / 88
   * - sf sample 18
     - 64 / 64
     - 1.81649 / 1.81835
     - 5,591 / 3,945
     - 177 / 87
   * - sf sample 19
     - 64 / 64
     - 1.776 / 1.7803
     - 5,490 / 3,957
     - 193 / 85
   * - sf sample 20
     - 64 / 64
     - 1.84579 / 1.85036
     - 5,585 / 3,944
     - 201 / 88
   * - fs sample 1
     - 64 / 64
     - 1.85912 / 1.86845
     - 5,203 / 3,801
     - 179 / 84
   * - fs sample 2
     - 64 / 64
     - 1.90681 / 1.92103
     - 5,248 / 3,803
     - 167 / 83
   * - fs sample 3
     - 64 / 64
     - 1.8868 / 1.8967
     - 5,227 / 3,888
     - 174 / 85
   * - fs sample 4
     - 64 / 64
     - 1.85697 / 1.86731
     - 5,200 / 3,787
     - 162 / 81
   * - fs sample 5
     - 64 / 64
     - 1.87501 / 1.88728
     - 5,258 / 3,857
     - 197 / 83
   * - fs sample 6
     - 64 / 64
     - 1.9285 / 1.93793
     - 5,276 / 3,810
     - 212 / 85
   * - fs sample 7
     - 64 / 64
     - 1.91942 / 1.93024
     - 5,255 / 3,810
     - 213 / 85
   * - fs sample 8
     - 64 / 64
     - 1.8817 / 1.8938
     - 5,257 / 3,641
     - 216 / 81
   * - fs sample 9
     - 64 / 64
     - 1.85889 / 1.86879
     - 5,267 / 3,878
     - 175 / 85
   * - fs sample 10
     - 64 / 64
     - 1.91128 / 1.92094
     - 5,249 / 3,843
     - 174 / 84
   * - fs sample 11
     - 64 / 64
     - 1.9079 / 1.91719
     - 5,299 / 3,838
     - 181 / 85
   * - fs sample 12
     - 64 / 64
     - 1.90056 / 1.9126
     - 5,291 / 3,880
     - 171 / 88
   * - fs sample 13
     - 64 / 64
     - 1.91212 / 1.91879
     - 5,205 / 3,821
     - 172 / 84
   * - fs sample 14
     - 64 / 64
     - 1.92538 / 1.93485
     - 5,172 / 3,818
     - 173 / 86
   * - fs sample 15
     - 64 / 64
     - 1.89691 / 1.90803
     - 5,224 / 3,812
     - 170 / 85
   * - fs sample 16
     - 64 / 64
     - 1.90395 / 1.91193
     - 5,264 / 3,882
     - 175 / 88
   * - fs sample 17
     - 64 / 64
     - 1.88673 / 1.89548
     - 5,237 / 3,849
     - 164 / 86
   * - fs sample 18
     - 64 / 64
     - 1.90005 / 1.91094
     - 5,224 / 3,793
     - 153 / 83
   * - fs sample 19
     - 64 / 64
     - 1.88933 / 1.89984
     - 5,245 / 3,798
     - 145 / 85
   * - fs sample 20
     - 64 / 64
     - 1.93335 / 1.94535
     - 5,171 / 3,829
     - 156 / 88

patterns
   The pattern decks keep the default ``trtol``. At ``trtol=20`` pattern 3 at slow stopped at
   696.9 ns with "timestep too small" on ``xbclka.net1`` in the clean-clone run of commit
   a55b89c (``doc/failures/pattern-stop-at-trtol-20.md``), although the other 14 runs of that run
   and all 15 of a clean-clone run of the array with a gap inside each pair read 256 of 256
   bits. A setting that stops one run cannot be shown at every corner, so the pattern runs stay
   at the default, in phase. The table gives the default runs of the array without the gap
   (``signoff sim signoff/issra.toml patterns`` on a scratch copy of commit 4f5de60 whose pattern
   deck has the default ``trtol``, as 990add4 has, seven runs
   at a time) beside the ``trtol=20`` runs of the clean-clone run of a55b89c. On the present
   circuit, with the gap drawn, the 15 runs of the clean-clone CI run of 918db5d at the default
   ``trtol`` read 256 of 256 bits each, in 16,914 to 19,323 Newton iterations a run.

.. list-table:: patterns, programs 1 to 3, in phase, reltol 1e-4, default ``trtol`` against ``trtol=20``
   :header-rows: 1

   * - Run
     - Bits, default / 20
     - Worst margin, mV, default / 20
     - Newton iterations, default / 20
     - CPU s, default / 20
   * - fast pattern 1
     - 256 / 256
     - 659.993 / 659.993
     - 18,662 / 13,938
     - 706 / 667
   * - fast pattern 2
     - 256 / 256
     - 659.993 / 659.993
     - 18,617 / 13,980
     - 529 / 679
   * - fast pattern 3
     - 256 / 256
     - 659.993 / 659.993
     - 18,187 / 13,532
     - 523 / 572
   * - fs pattern 1
     - 256 / 256
     - 539.997 / 539.997
     - 17,922 / 12,839
     - 503 / 545
   * - fs pattern 2
     - 256 / 256
     - 539.997 / 539.997
     - 17,899 / 12,789
     - 514 / 529
   * - fs pattern 3
     - 256 / 256
     - 539.997 / 539.997
     - 16,916 / 12,110
     - 426 / 509
   * - sf pattern 1
     - 256 / 256
     - 540 / 540
     - 18,790 / 13,599
     - 533 / 597
   * - sf pattern 2
     - 256 / 256
     - 540 / 540
     - 18,787 / 13,585
     - 550 / 621
   * - sf pattern 3
     - 256 / 256
     - 540 / 540
     - 17,824 / 12,846
     - 519 / 566
   * - slow pattern 1
     - 256 / 256
     - 540 / 540
     - 19,643 / 14,172
     - 719 / 673
   * - slow pattern 2
     - 256 / 256
     - 540 / 540
     - 19,676 / 14,210
     - 719 / 685
   * - slow pattern 3
     - 256 / stopped
     - 540 / stopped
     - 18,394 / 21,678
     - 689 / 535
   * - typ pattern 1
     - 256 / 256
     - 600 / 600
     - 18,552 / 13,819
     - 697 / 658
   * - typ pattern 2
     - 256 / 256
     - 600 / 600
     - 18,602 / 13,841
     - 700 / 670
   * - typ pattern 3
     - 256 / 256
     - 600 / 600
     - 17,622 / 12,984
     - 680 / 622

The stopped run's iterations are those until the stop. The CPU seconds are not comparable
between the columns, because both runs shared the machine with other simulations.

Cost in CI
----------

This projection was made before the clocks were put in phase and before ``trtol=20``, and
``doc/cost.rst`` gives the CPU minutes of the present sign-off. At the time no bench had
shown agreement at a looser tolerance, so the savings were the 5 ns maximum step alone. The projection below takes each bench's Newton iterations at reltol 1e-4 from the
runs above and 25 ms an iteration, the cost on a loaded machine. A pattern run takes 29,000 to
32,000 iterations, a mismatch sample about 6,900 and the read_energy run 20,900. The traffic
figure assumes a whole run of 1,635 ns at the rate of the stopped run. The wake deck keeps the
Sparse solver, so its figure is its measured time (20,430 iterations in 1,126 s). The sleep,
read_access and model figures were not measured again.

.. list-table:: CPU minutes of ngspice analysis
   :header-rows: 1

   * - Bench
     - Runs
     - Last clean-clone sign-off
     - Projected
   * - patterns
     - 15
     - 231
     - 190
   * - cell_mismatch
     - 40
     - 135
     - 115
   * - traffic
     - 1
     - 30
     - 25
   * - wake
     - 1
     - 20
     - 19
   * - sleep
     - 1
     - 19
     - 19
   * - read_energy
     - 1
     - 13
     - 9
   * - read_access
     - 2
     - 4
     - 4
   * - model
     - 1
     - 3.5
     - 3.5
   * - hold_snm
     - 300
     - 75
     - 50
   * - total
     -
     - 530
     - 435

The hold_snm projection is measured at fs, where a sample takes 10 s. Of that, 7 s go to the 28
Newton iterations of the sleeping array's operating point, 96% of them to loading the devices,
and 0.2 s to the butterfly sweep. It was not measured at slow and fast.
