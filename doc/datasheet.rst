ISSRA datasheet
===============

ISSRA is a 16-word by 16-bit two-port SRAM hard macro on IHP SG13G2, built from sg13_lv MOS for
1.08 to 1.32 V and 0 to 85 C. It is meant as the packet buffer of a low-power radio: port A writes
received words on CLKA while port B reads them out on CLKB. Each bit is a 10T cell whose read
inverter and transmission gate drive a read bitline that is never precharged, so a read draws
supply charge only for the bits that rise from the word read before. Between packets the macro
sleeps with its periphery off and its array on a diode clamp, and a sequencer on CLKB steps it
in and out of sleep.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. Its benches simulate the extracted bitcell array with the
periphery as schematic (leaf cells netlisted from xschem, with estimated wire loads). "CI" means
the clean-clone ``bash .ci/run`` recorded in ``doc/cost.rst``, in which every input is launched
0.5 ns after its rising clock edge and the read decoder makes RWLB from the predecode lines.
The port timing search, the power at slow and fast, the retention current against temperature
(``make datasheet-runs``) and the model bench at slow and fast (``make model-corners``) come from
the runs of those two targets on a scratch clone of commit 6227154, whose circuit is the present
one, with the 1 um gap inside each column pair drawn: the commands of ``make datasheet-runs`` ran
side by side, each with its own output folder, and ``make datasheet-plots`` then drew the plots
from them.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLKA
     - input
     - write clock; inputs of port A are latched at its rising edge
   * - WEA[1:0]
     - input
     - byte write enables, high to write. WEA0 writes DA[7:0] and WEA1 writes DA[15:8], so both
       high write the whole word and both low write nothing
   * - AA[3:0]
     - input
     - write address
   * - DA[15:0]
     - input
     - write data
   * - CLKB
     - input
     - read clock; inputs of port B are latched at its rising edge, and it also clocks the
       sequencer
   * - REB
     - input
     - read enable, high to read
   * - AB[3:0]
     - input
     - read address
   * - QB[15:0]
     - output
     - read data, held until a later read changes it
   * - SLEEP
     - input
     - sleep request, synchronous to CLKB
   * - READY
     - output
     - high while the macro accepts reads and writes
   * - RST_N
     - input
     - sequencer reset, asynchronous, active low; the macro wakes after it
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V; VDD must stay on during sleep

Block diagram
-------------

::

      CLKA WEA[1:0] AA[3:0] DA[15:0]                CLKB REB AB[3:0]        SLEEP RST_N
         |    |     |       |                          |    |     |            |
     +---v----v-----v--+ +--v---------------+  +-------v----v-----v---+  +-----v------+
     | write decoder   | | write drivers x16|  | read decoder         |  | sequencer  |
     | latches, WWL    | | latch, WBL, WBLB |  | latches, RWL, RWLB   |  | kit cells  |
     | shared timer  WT+-> reopens on WT    |  |                      |  |            |
     +-------+---------+ +--------+---------+  +----------+-----------+  +--+--+--+---+
             | WWL[15:0]_0, _1    | WBL, WBLB[15:0]       | RWL, RWLB[15:0]  |  |  |
           +-v--------------------v-----------------------v---+   ISO -----+  |  +--> READY
           |  bitcell array, 16 x 16 10T single-ended cells   |               |
           |  DA[7:0] on WWL_0, DA[15:8] on WWL_1             |               |
           +------------------------+-------------------------+    PERIPH_OFF, ARRAY_OFF
                                    | RBL[15:0]                               |
                       +----------v-----------+               +-------------v------------+
                       | read buffers x16     |---> QB[15:0]  | sleep block              |
                       | inverter, keeper,    |               | VDD -> VDDP header,      |
                       | QB driver on VDD     |               | VDDP discharge           |
                       |                      |               | VDD -> VDDA header, clamp|
                       +----------------------+               +--------------------------+

Operation
---------

Each port latches its address, data and enables while its clock is low and closes the latches at
the rising edge. Each row carries two write word lines, WWL_0 over the cells of DA[7:0] and WWL_1
over those of DA[15:8], and the write decoder raises only the lines of the enabled bytes. During
the high phase of CLKA the selected lines are high and the write drivers hold every bitline pair
at the data, so the enabled bytes are written. A masked byte's cells see no word line, so the
data on its DA pins does not reach them. The data latches close at the rising edge and reopen
on one timer shared by the 16 drivers, a copy of the far byte's word line in the write decoder,
once every write word line is below 0.3 V. During the high phase
of CLKB the selected read word line is high, the selected cells drive the read bitlines, and QB
follows. When the read word line falls, the keeper in each read buffer holds its bitline, so QB
stays valid until a later read changes it. Reads and writes are ignored while READY is low.

::

              _____________             _____________
    CLK  ____|             |___________|             |______
         ____ ____________________________ _________________
    A, D ____X_____ valid ________________X_________________
             |<-->|<-->|
             setup  hold
                  |<--- word line high --->|
                  |<- tacc ->|
    QB   ====================X_____ new word, held __________

Timing
------

The access time is measured from CLKB at 50% to QB at 50%, on a bit that changes, as the worse
of a rising and a falling output, with QB loaded by one ``sg13g2_inv_1`` and 10 fF. Odd columns
are mirrored, so the read bitlines of columns 2k and 2k+1 run side by side for the whole column,
with a 1 um gap between the two columns of each pair that cuts their coupling from 4.73 to
1.92 fF. The read access bench
therefore reads the critical word (row 15) three ways and quotes the slowest: each bitline
moving against its neighbour (0x5555 after 0xAAAA), every bitline moving together (0xFFFF after
0x0000), and the first case again with the write bitlines moving inside the read. Port A's
bitlines follow DA when the data latches reopen, about 2.7 ns after CLKA falls at slow, 0 C, and
CLKA and CLKB are independent, so a user can place that edge anywhere in a read. The bench
places CLKB 25.5 ns behind CLKA, the slowest of the offsets it was run with, with DA making the
same transition as the word read, so each WBLB falls while the read bitline of its column
rises. That case is the slowest at both temperatures. RWLB is made from the row's predecode
lines beside the row NAND, so it falls before RWL rises, and a rising bitline does not wait for
the PMOS half of the cell's transmission gate.

Setup and hold are the least times, before and after the rising clock edge, at which an input
change still leaves the cycle with the intended result: the addressed word read on QB, or
exactly the addressed word written with the intended data and no other word disturbed. They
were found by bisection to 0.125 ns on the schematic periphery (``make datasheet-runs`` on the
present circuit, ``issra/port_timing.py``), with each input moving in both directions (all four address bits at
once) through a kit ``sg13g2_buf_1`` with 100 ps edges at its input, and with the pin wires of the core. The read deck
drives one column of cells with the rest of each row lumped at 25 fF. The write deck drives the
two rows that its cases write with all 16 cells and 16 write drivers, neighbouring columns
taking opposite data, each row with its near and far write word line on the wire that the drawn
array extracts for that row (12.7 to 13.7 fF near and 20.5 to 21.4 fF far, with 4.9 fF between
them, read from the extracted array by ``issra/array_loads.py``), and one cell of every other
row with the rest of the row lumped.

Every time in the table is taken at the input of the kit buffer that drives its pin, not at the
pin. The clock has a buffer of its own, which drives the clock pin's wire and every latch clock
behind it, so it lags an input's buffer. At the pins, therefore, each setup time is longer and
each hold time shorter than the table gives, by that lag: the clock buffer's delay less the input
buffer's. Single runs of the search's decks on the present circuit (schematic periphery, not part
of ``make datasheet-runs``), with the 50% crossings read at the buffers' inputs and at the pins,
give the lag as 0.05 ns for AB at slow (CLKB 0.150 ns, AB 0.100 ns), and for DA as 0.185 ns at
slow (CLKA 0.275 ns, DA 0.090 ns) and 0.09 ns at fast (0.137 and 0.049 ns). It was not read for
the other inputs or at sf and fs. Timed at the pins, these inputs fail where the table would let
them pass:

- A DA change at the CLKA edge writes the old word, in all 16 bits and in both directions, at slow
  and at fast.
- An AB change from 0 to 15 made 0.112 ns before the CLKB edge at the pins reads another word at
  slow. With AB driven through 1 kOhm with 60 ps edges, CLKB through 200 Ohm and 20 fF on every
  RWL and RWLB beside the deck's one column of cells, a change 0.124 ns before the edge reads
  word 14 instead of word 15.

At the pins, allow each input the table's setup time plus its lag; the table's hold times hold
there as they stand.

Every bench of the sign-off changes each port's inputs 0.5 ns after that port's rising clock
edge, as a controller's flip-flops launch them. The next word then sits on the pins through the
high phase and the falling edge, where the latches reopen, and the hold times below allow it at
every corner. The pattern programs and the mismatch samples run CLKA and CLKB in phase. That is
their harsher case, because both ports' word lines, latches and clock spines switch at once and
every write bitline edge lands while the read bitlines are held by their keepers, and it halves
the solver's work, since the two ports share their clock edges. The traffic bench runs CLKB a
quarter period behind CLKA, so that unaligned clocks and the collision window stay covered.

.. list-table:: Port timing, schematic periphery, times at the input of the kit buffer that drives
   each pin, the clock on a buffer of its own (``make datasheet-runs``, ``issra/port_timing.py``)
   :header-rows: 1
   :widths: 32 8 15 15 15 15

   * - Parameter
     - Unit
     - slow, 1.08 V, 0 C
     - fast, 1.32 V, 85 C
     - sf, 1.08 V, 0 C
     - fs, 1.08 V, 85 C
   * - AB setup to CLKB rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125
   * - AB hold after CLKB rising
     - ns
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - REB setup to CLKB rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125
   * - REB hold after CLKB rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125
   * - AA setup to CLKA rising
     - ns
     - 0.250
     - 0.125
     - 0.250
     - 0.250
   * - AA hold after CLKA rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125
   * - WEA0 setup to CLKA rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125
   * - WEA0 hold after CLKA rising
     - ns
     - 0.250
     - 0.125
     - 0.125
     - 0.250
   * - WEA1 setup to CLKA rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125
   * - WEA1 hold after CLKA rising
     - ns
     - 0.250
     - 0.125
     - 0.125
     - 0.250
   * - DA setup to CLKA rising
     - ns
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - DA hold after CLKA rising
     - ns
     - 0.125
     - 0.125
     - 0.125
     - 0.125

The search steps by 0.125 ns, so a figure of 0.125 ns means that a change 0.125 ns before the
edge passed and one at the edge failed. The pass criterion is checked 4 ns after the falling
clock edge as well, so an input that moves during the high phase is shown not to disturb the
word when the latches reopen. Every hold time is below the 0.5 ns after the edge at which the
benches launch their inputs. Add margin for the clock and input wiring outside the macro, which
these runs do not see. The four searches on the present circuit ran with two decks at a time
beside the other runs of ``make datasheet-runs``; the four of the circuit before the read
decoder change took 136 CPU minutes on this machine.

WEA0 and WEA1 were each moved alone with the other enable high. A case passes when the byte of
the enable that is taken is written and the byte of the one that is not keeps its old data,
while the other byte is written in every case. Against the searches on the circuit before the
read decoder change and the 1 um gap, only the AB hold time at sf moved, from 0.125 to 0 ns.

.. list-table:: Read access, CLKB 50% to QB 50%, worst data edge
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Transistors
     - Model mean
     - Model mean + 4 sigma
   * - typ, 1.20 V, 27 C
     - 1.37 ns (critical column)
     - 1.41 ns
     - 1.51 ns
   * - slow, 1.08 V, 0 C
     - 2.72 ns whole core, write bitlines moving; 2.63 ns pairs apart; 2.41 ns together; 2.64 ns critical column
     - 2.72 ns
     - 3.00 ns
   * - slow, 1.08 V, 85 C
     - 2.41 ns whole core, write bitlines moving; 2.35 ns pairs apart; 2.16 ns together
     -
     -
   * - fast, 1.32 V, 85 C
     - 0.82 ns (critical column)
     - 0.86 ns
     - 0.91 ns

The critical column and model figures come from the model bench (``make model-corners``; at typ
the same bench runs in CI), which times the critical column (row 15 into column 15, beside column
14) on the extracted array with the schematic decoder, read buffers and sleep block, with the
pairs apart. The whole-core figures at slow come from the read_access bench of CI. The
specification bounds read access at 6 ns at slow, and its stretch aim of 3 ns is met at both
temperatures with the 1 um gap inside each column pair; without the gap it was missed at 0 C by
34 ps on the case with the write bitlines moving inside the read. The attempts on it are in
``doc/attempts/read-access-stretch.md``.

Collision window
~~~~~~~~~~~~~~~~

A read and a write of the same word collide when their word-line pulses overlap. With the word
lines high for the whole high phase of their clocks, any read and write of the same word whose
clock high phases overlap collide, in either order and across adjacent cycles. At 20 MHz with a
50% duty cycle each high phase lasts 25 ns. Such a read is undefined. No bench issues one, so
what it returns and what the write leaves are not known. The traffic bench runs CLKB a quarter
period behind CLKA, so that the rule is exercised with unaligned clocks.

Sleep and wake-up
~~~~~~~~~~~~~~~~~

The sequencer samples SLEEP at each rising edge of CLKB and steps through these states. Every
output is the output of one flip-flop, so none can glitch.

.. list-table::
   :header-rows: 1
   :widths: 18 8 12 12 8 42

   * - State
     - ISO
     - PERIPH_OFF
     - ARRAY_OFF
     - READY
     - Leaves
   * - READY
     - 0
     - 0
     - 0
     - 1
     - to DRAIN at an edge that samples SLEEP high
   * - DRAIN
     - 0
     - 0
     - 0
     - 0
     - at the next edge
   * - PERIPH_DOWN
     - 1
     - 1
     - 0
     - 0
     - at the next edge
   * - ARRAY_CLAMP
     - 1
     - 1
     - 1
     - 0
     - to HEADER_ON at an edge that samples SLEEP low
   * - HEADER_ON
     - 1
     - 0
     - 0
     - 0
     - at the next edge
   * - SETTLE
     - 1
     - 0
     - 0
     - 0
     - after one cycle, to READY if SLEEP is low, else to DRAIN

Sleep entry takes three CLKB cycles from the edge that samples SLEEP: READY falls at that edge,
a read accepted there completes during DRAIN, and the array is on its clamp from the third edge.
Wake-up takes three edges after SLEEP falls (sampling, HEADER_ON, SETTLE).

.. list-table:: Sleep and wake-up
   :header-rows: 1
   :widths: 44 20 36

   * - Parameter
     - Value
     - Source
   * - SLEEP sampled high to array on its clamp
     - 3 CLKB cycles
     - state table, ``sequencer_bench``
   * - SLEEP 50% to READY 50%, SLEEP released just after a CLKB edge
     - 150.3 ns at slow, 1.08 V, 0 C
     - wake bench of CI
   * - first read after wake-up
     - 16 of 16 bits
     - wake bench of CI
   * - words held through sleep
     - 256 of 256 bits
     - wake bench of CI

The wake bench starts from the sleeping operating point, with the rails at the clamp's
retention voltage and the periphery discharged, so the figure includes the charging of VDDP
and VDDA through the headers. The specification bounds wake-up at 300 ns.

Electrical characteristics
--------------------------

Figures marked "model" come from the model bench, whose parameters are simulated on the
extracted array with the schematic periphery at that corner, at typ in CI. Figures marked
"transistors" come from whole-macro runs on the same views, at typ in CI and at slow and fast
from ``make datasheet-runs`` on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 10 16 16 18

   * - Parameter
     - Unit
     - typ, 1.20 V, 27 C
     - slow, 1.08 V, 0 C
     - fast, 1.32 V, 85 C
   * - Power, both ports at 20 MHz, random data, addresses and byte enables, sequencer included (transistors; typ from CI, slow and fast from ``make datasheet-runs``)
     - uW
     - 20.9
     - 16.8
     - 28.4
   * - Read energy, same word at the same address (transistors)
     - pJ
     - 0.166
     -
     -
   * - Read energy, random words at random addresses (transistors)
     - pJ
     - 0.481
     -
     -
   * - Read energy, same word over random words (transistors; limit 35% at typ)
     - %
     - 34.5
     -
     -
   * - Read energy, same word (model)
     - pJ
     - 0.165
     - 0.130
     - 0.279
   * - Read energy, random words (model, the read_energy sequence)
     - pJ
     - 0.472
     - 0.385
     - 0.659
   * - Read energy per rising bitline, per falling bitline (model)
     - pJ
     - 0.049, 0.019
     - 0.041, 0.015
     - 0.060, 0.023
   * - Read energy per charge of a bitline pair's coupling (model)
     - pJ
     - 0.0032
     - 0.0027
     - 0.0036
   * - Write energy of every CLKA cycle: clock, latches and the shared timer, with no byte enabled (model)
     - pJ
     - 0.208
     - 0.162
     - 0.286
   * - Write energy per enabled byte, DA[7:0] and DA[15:8] (model)
     - pJ
     - 0.021, 0.031
     - 0.016, 0.025
     - 0.026, 0.039
   * - Write energy, whole word, same word at the same address (model: the fixed part and both bytes)
     - pJ
     - 0.260
     - 0.203
     - 0.350
   * - Retention current, asleep, sequencer excluded (transistors, sleep bench of CI; limit 2 uA at fast)
     - uA
     - 0.0073
     - 0.00022
     - 0.650
   * - Retention voltage, VDDA asleep (transistors)
     - mV
     - 1030
     - 896
     - 1116
   * - Hold SNM at the retention voltage, mean of 100 samples (CI, extracted bitcell, schematic sleep block)
     - mV
     -
     - 398.9
     - 392.2
   * - Hold SNM, sigma of the same samples (CI, extracted bitcell, schematic sleep block)
     - mV
     -
     - 7.42
     - 12.62

Before the shared timer, each write driver timed its own latch with an 8 um delay device, and
the model bench gave 0.60 pJ of fixed write energy at typ and the traffic bench 28.7 uW (CI of
commit dcee0d1). With the timer the fixed energy is 0.208 pJ. Making RWLB from the predecode
lines raised the fixed read energy from 0.145 to 0.162 pJ (read_energy bench of the CI run of
a55b89c), because P and Q now also drive the 16 RWLB gates and P's wider driver swings on every
read, and the 1 um gap inside each column pair, which lengthens each word line by 8 um, raised it
to 0.166 pJ while it cut a random read from 0.494 to 0.481 pJ, since the paired read bitlines
couple less. The read energy ratio thus rose from 32.9% to 34.5%, within the 35% limit. The
traffic bench draws each write's enables from all four values, so 10 of its 32 writes write
nothing and 15 write one byte.

A byte written alone costs 0.007 pJ more than its share of a whole-word write at typ, the charge
of the 4.9 fF between the two word lines of its row, and each enable that turns on or off between
cycles adds 0.009 or 0.025 pJ. The workload replay (``python3 -m
issra.workload``, ``--masks``) books a byte mask for every word.

The fast corner's read energy is higher mostly because of leakage, which the model books into
every 50 ns cycle (1.48 uW on the read port at 85 C). At fs, 1.08 V, 85 C, where the retention
voltage is lowest, the hold SNM mean is 322.4 mV and its sigma 11.68 mV (CI), so the mean minus
4 sigma is 275.6 mV against the specification's 50 mV.

Read energy against data toggle rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read bitlines are never precharged, so a read draws charge from the supply only for the
bitlines that rise from the word read before, besides a fixed part for the clock, the latches,
the predecoder and the word line. The model writes the energy of a read as

  E(t) = E_fixed + 16 t (E_rise + E_fall) / 2 + 8 t E_pair

for a share t of the 16 bits that change, at a repeated address, half of the changes being rises.
The last term is the coupling between the paired bitlines of columns 2k and 2k+1, which the
supply charges twice when the pair moves apart, once when one line leaves the other and not at
all when they move together, so once per pair and change on random data. The model bench fits
E_fixed, E_rise, E_fall, E_pair and the address terms to 14 reads of mixed data in its own run,
and the fit meets every one of them within 4.5% at typ. A changed address adds 0.009 pJ for each
of AB0 and AB1 and 0.039 pJ for each of AB2 and AB3 at typ, which also swap a predecode line. The plot shows the model lines at the three corners and,
at typ, the read_energy bench's own sequence of 12 repeated and 12 random reads (7.5 bits change
in a random read on average) on transistors and in the model. The model's random read is 1.9%
below the transistors' at typ (0.472 against 0.481 pJ), and its ratio 34.9% against 34.5%.

A packet replayed through the model (``python3 -m issra.workload MODEL.json`` on the model of the
``make model-corners`` run at typ, a 32-word preamble of 0xAAAA and 1,968 random words, each
written to the next address and read back) costs 0.186 pJ per preamble read and 0.473 pJ per
payload read, 0.469 pJ per read and 0.580 pJ per write on average, 2.10 nJ in all, at typ. The replay of 2,000 words takes about
0.02 s of CPU.

.. image:: images/read_energy_toggle.png
   :alt: read energy per word against the share of bits that change

Read access distribution
~~~~~~~~~~~~~~~~~~~~~~~~

The model adds the delays of the read path's four parts (clock buffer and latch, decoder and
read word line, read bitline through the cell's read inverter and transmission gate, read
buffer into QB), each simulated on the loads of the extracted array. Its spread comes from each
device's threshold sigma (3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of the
gate area) times the part's sensitivity to that threshold, simulated by shifting it, with the
devices taken as independent. The bitline part is scaled by (C_RBL + m C_pair) / C_RBL, where
C_pair is the 1.92 fF between the paired bitlines in the extracted array with its 1 um gap
inside each pair (4.73 fF without the gap) and m is 2 when the
pair moves apart, 1 beside a still line and 0 when they move together. The model, on the pairs
moving apart, agrees with the extracted critical column within 3.2% at typ, 2.7% at slow and
4.8% at fast (limit 15% at typ; ``make model-corners``). At slow the sigma of the rising edge is
72 ps, so the mean plus 4 sigma reaches 3.00 ns.

.. image:: images/read_access_distribution.png
   :alt: read access time distribution at typical, slow and fast

Retention
~~~~~~~~~

Asleep, the periphery rail VDDP is off and discharged, and the array rail VDDA sits on the
clamp, 170 to 204 mV below VDD at typ and fast and 184 mV at slow in these runs. The retention current is what VDD delivers, less
the sequencer's, with every input pin held high. It rises about tenfold for every 55 C, and the
retention voltage falls by 14 to 26 mV from 0 to 85 C as the array's leakage grows against the
clamp. The plot comes from the sleep runs of ``make datasheet-runs`` at typ and fast. A run at
ss, 1.08 V, 85 C, which no row asks for, was stopped after 25 minutes of gmin stepping towards
its sleeping operating point and is not quoted.

The model gives the probability that a cell has no hold margin from the mean and sigma of the
hold SNM samples, P = Phi(-mean / sigma), and that any of the 256 cells fails,
1 - (1 - P)^256 (``python3 -m issra.model`` on a sign-off run's values). With the CI figures this
is 5e-168 per cell at fs and 2e-212 at fast, and below the floating-point range at slow. Tails
that far out are beyond what 100 samples can show, so read them as "none of the samples came
within 275 mV of failing".

.. image:: images/retention_temperature.png
   :alt: retention current and retention voltage against temperature

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Block
     - Area
   * - Bitcell, drawn
     - 18.50 um\ :sup:`2` (4.83 x 3.80 um pitch)
   * - Array of 16 x 16 cells with its straps, drawn
     - 5,258 um\ :sup:`2` (86.4 x 60.86 um)
   * - Periphery and sequencer
     - not drawn; the sequencer alone was placed and routed by the stock flow in a 100 um core
       for its timing and routing rows

The bitcell area is the bitcell configuration's area row, and the array size is the bounding box
of its GDS. The far byte's write word line runs on a second Metal3 track between the near
byte's line and RWL, inside the cell height, so the byte-write enables left the bitcell and the
array the same size (bounding boxes of the GDS before and after the change). The 1 um gap inside
each of the eight column pairs widens the array by 8 um (4,771 um\ :sup:`2` without it) and
lengthens every word line by as much. Each inner near-byte line extracts at 13.7 fF and each
inner far-byte line at 21.4 fF, 4.9 fF of which is to the near line of its row and 6.8 fF to
its RWL (``issra/array_loads.py`` and the capacitors of the extracted array, summed by net). The periphery grew by 16 word-line drivers, a second enable
latch, four high predecode lines and the shared timer (353 devices in the write decoder against
200), while each write driver lost the 8 devices of its own delay (18 against 26).

.. image:: images/issra_bitcell.png
   :alt: the drawn 10T bitcell

Operating rules
---------------

- Keep port A idle (WEA[1:0] low) from one CLKA cycle before SLEEP rises until READY is high again.
  ISO is not synchronous to CLKA, so a write in that window can be cut.
- Raise SLEEP only as a level synchronous to CLKB, and keep CLKB running until the sequencer
  reaches ARRAY_CLAMP (three edges) and again from the release of SLEEP until READY is high.
  You may stop CLKB while the macro sleeps.
- QB is not defined after wake-up until the first read. Read the words you need again before you
  use QB.
- Never read a word in a cycle whose CLKB high phase overlaps a CLKA high phase that writes the
  same word.
- Keep VDD on during sleep. The array holds its data only while VDD feeds its clamp.
- Assert RST_N after VDD comes up. Until then the sequencer's state is not defined, and READY can
  be high while the periphery is isolated or off, before the macro can be accessed.
- After RST_N the macro is in HEADER_ON and wakes like a release of SLEEP, whatever the state of
  SLEEP when reset was asserted. It reaches READY only with SLEEP low.
