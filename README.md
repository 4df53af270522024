# ISSRA

ISSRA is a 16-word by 16-bit two-port SRAM hard macro on IHP SG13G2, built from sg13_lv MOS for 1.08 to 1.32 V and 0 to 85 C. It is the packet buffer of a low-power radio: port A writes received words while port B reads them out, each on its own 20 MHz clock. The read port uses a 10T single-ended cell, a 6T core with its own read inverter and transmission gate, which drives a read bitline that is never precharged. A bitline therefore moves only when the bit read differs from the last one on it, so read energy falls when successive words repeat their bits. Port A writes either byte of a word alone (WEA0 for DA[7:0], WEA1 for DA[15:8]), because each row carries one write word line per byte, and one timer in the write decoder reopens the data latches of all 16 write drivers. Between packets the macro sleeps with its data held on a diode clamp.

```
  CLKA WEA[1:0] AA[3:0] DA[15:0]                CLKB REB AB[3:0]        SLEEP RST_N
     |    |     |       |                          |    |     |            |
 +---v----v-----v--+ +--v---------------+  +-------v----v-----v---+  +-----v------+
 | write decoder   | | write drivers x16|  | read decoder         |  | sequencer  |
 | latches, WWL    | | latch, WBL, WBLB |  | latches, RWL, RWLB   |  | kit cells  |
 | shared timer  WT+-> reopens on WT    |  | RWLB from predecode  |  |            |
 +-------+---------+ +--------+---------+  +----------+-----------+  +--+--+--+---+
         | WWL[15:0]_0, _1    | WBL, WBLB[15:0]       | RWL, RWLB[15:0]  |  |  |
       +-v--------------------v-----------------------v---+   ISO -----+  |  +--> READY
       |  bitcell array, 16 x 16 10T single-ended cells   |               |
       |  DA[7:0] on WWL_0, DA[15:8] on WWL_1             |               |
       |  odd columns mirrored, 1 um gap inside each pair |               |
       +------------------------+-------------------------+    PERIPH_OFF, ARRAY_OFF
                                | RBL[15:0]                               |
                     +----------v-----------+               +-------------v------------+
                     | read buffers x16     |---> QB[15:0]  | sleep block              |
                     | inverter, keeper,    |               | VDD -> VDDP header,      |
                     | QB driver on VDD     |               | VDDP discharge           |
                     |                      |               | VDD -> VDDA header, clamp|
                     +----------------------+               +--------------------------+
```

## Results

The bitcell and the 16 x 16 array are drawn (layout/), with a 1 um gap between the two columns of each mirrored pair, and every bench that uses the array simulates its extracted netlist (Magic, capacitance only, with coupling). The periphery is schematic (leaf cells netlisted from xschem) with estimated wire loads from its drawn lengths at 0.2 fF/um, so the sign-off reports these rows as met on the schematic. The read decoder makes RWLB from the row's predecode lines beside the row NAND, so RWLB falls before RWL rises. Every whole-macro bench launches each port's inputs 0.5 ns after that port's rising clock edge. The pattern programs and the mismatch samples run CLKA and CLKB in phase, which is their harsher case because both ports' word lines, latches and clock spines switch at once, and which lets the two ports share their solver bursts; the traffic bench keeps CLKB a quarter period behind CLKA. The read access bench reads the critical word with paired read bitlines moving apart, together, and apart with the write bitlines moving inside the read (CLKB 25.5 ns behind CLKA), and quotes the slowest. The sleep bench finds the sleeping operating point with the Sparse solver and the awake point and clamp start-up with KLU.

Unless a row says otherwise, each figure comes from the clean-clone `bash .ci/run` of commit 918db5d (the clean-clone runs of commits 4bc8059 and 48ba5b9, which change no circuit, gave the same figure for every row below), run with an empty home folder and a copy of the locked limits beside the clone (reltol 1e-4, Gear; KLU for the awake benches, Sparse for the wake bench and the sleeping point). That run ended `SIGNOFF PASS` for `signoff/issra.toml` and `signoff/issra_bitcell.toml` and `SIGNOFF OPEN` for `signoff/issra_array.toml`, whose missed row stands in `signoff/pending`; its cost is in `doc/cost.rst`. The datasheet (`doc/datasheet.rst`) gives the figures per corner, the port timing and the model's curves, from `make datasheet-runs` and `make model-corners` on the same circuit.

| Row | Limit | Result | Corner | Status |
|---|---|---|---|---|
| patterns: checkerboard, inverse, address-in-data, 256 bits each | 256 bits | 256 of 256 in all 15 runs, both clocks in phase, worst QB margin 540 mV | every corner | met |
| byte writes, pattern program 4: WEA = 01 at even and 10 at odd addresses over the complement (project row) | 256 bits | 256 of 256 at both corners | sf, fast | met |
| random traffic on both ports at 20 MHz | 512 bits | 512 of 512 | typ | met |
| power, both ports at 20 MHz, with the sequencer, writes drawn from all four WEA values | 150 uW | 20.9 uW | typ | met |
| read access, CLKB 50% to QB 50%, worst bit, edge and data case | 6 ns (stretch 3 ns) | 2.724 ns at 0 C and 2.412 ns at 85 C with the write bitlines moving inside the read, the slowest of the three cases | slow | met, stretch met |
| read energy, same word over random words | 35% | 34.5% (fixed 0.166 pJ, random 0.481 pJ, 0.084 pJ a rising bitline) | typ | met |
| retention current, sequencer excluded, pins held high | 2 uA (stretch 0.7 uA) | 0.650 uA | fast | met, stretch met |
| clamp start-up, every bit held after 200 ms asleep | 256 bits | 256 of 256 at all five corners | every corner | met |
| rails at the end of the clamp start-up (project row) | 10 mV | 0.0083 mV at worst (typ) | every corner | met |
| wake-up, SLEEP 50% to READY 50% | 300 ns | 150.3 ns | slow | met |
| first read after wake, and every word after wake | 16 bits, 256 bits | 16 of 16, 256 of 256 | slow | met |
| rails at sleep release (project row) | 10 mV | 0.27 mV | slow | met |
| hold SNM at the retention voltage, mean of 100 samples | 50 mV | 398.9 mV (slow), 392.2 mV (fast), 322.4 mV (fs, project row) | slow, fast, fs | met |
| hold SNM mean minus 4 sigma (goal) | 50 mV | 369.2 mV (slow), 341.8 mV (fast), 275.6 mV (fs) | slow, fast, fs | met |
| cell mismatch: critical word written and read both ways, a second row written with the complement in the next cycle, 20 samples at each skew | 32 bits (locked), 64 bits (project row) | 64 of 64 in all 40 samples | sf, fs | met |
| model read access against the extracted critical column, pairs apart | 15% | 3.24% (model 1.411 ns, extracted critical column 1.367 ns) | typ | met |
| model read access, mean plus 4 sigma (project row) | 3 ns | 1.509 ns | typ | met |
| write decoder: highest WE or write word line after ISO, started with both enable latches at 1 (project row) | 300 mV | 0.026 mV at worst | slow, fast, sf, fs | met |
| write decoder: word lines out of their cycle or low in it, over 32 byte writes, one write of nothing and one whole word (project row) | 0 | 0 | slow, fast, sf, fs | met |
| shared write timer: latches reopen after the last word line is below 0.3 V, each row on its extracted loads (project row) | 0 ns | 0.284 ns at fast, up to 0.78 ns at the other corners | slow, fast, sf, fs | met |
| sequencer self-checking bench, 10,000 random cycles with directed cases | 0 failures | 0 failures in 10,000 cycles | | met |
| sequencer reset test, RTL and synthesised netlist with the kit's cell models | 0 unknown outputs | 0 | | met |
| sequencer in the stock OpenROAD flow: routing violations | 0 | 0 | | met |
| sequencer setup and hold slack with a 5% derate, routed, with the flow's extraction | 0 ns | setup 38.90 ns (slow), 39.53 ns (fast); hold 0.368 ns (slow), 0.154 ns (fast) | slow, fast Liberty | met |
| bitcell read bitline swing, drawn bitcell alone (project row) | 0.9 ns | 0.811 ns, extracted (`signoff/issra_bitcell.toml`) | slow | met |
| array read delay, drawn array alone, worst of the pairs apart, together and with the write bitlines moving (project row) | 1.1 ns | 1.131 ns at slow (0.569 ns at typ, 0.325 ns at fast), extracted (`signoff/issra_array.toml`) | typ, slow, fast | missed at slow, pending |
| bitcell area | reported | 18.50 um2 (4.83 x 3.80 um pitch), drawn | | reported |
| array area | reported | 5,258 um2 (86.4 x 60.86 um), drawn | | reported |
| planted circuit faults: keeper width and length swapped; RWL driver PMOS ten times too long; row 5's near-byte driver on the far byte's predecode line | caught | read access 61.8 ns against 6 ns; model mean plus 4 sigma 4.03 ns against 3 ns; 2 wrong word lines against 0 at each corner | slow; typ; every corner of the row | caught |
| planted layout fault: missing RBL via | caught | LVS mismatch of the bitcell: port RBL lacks its two read-device contacts | | caught |
| planted logic fault: SETTLE leaving for READY with SLEEP high | caught | 5,325 bench failures against 0 | | caught |

The model rows are judged on the model bench, which simulates its parts from the decks under `benches/model/` and the read path deck `benches/blocks/read_path.sp`, with the extracted critical column, in the same run. It carries the coupling between paired read bitlines as a term of its own (1.92 fF with the gap) and fits its read energy to 14 reads of mixed data (0.049 pJ a rising bitline, 0.019 pJ a falling one, 0.0032 pJ a pair charge at typ). Its decoder part ends at whichever word line comes first, because RWLB falls before RWL rises. The sequencer rows come from Icarus (RTL and Yosys netlist with the kit's Verilog models) and from the stock OpenROAD flow. The bitcell and array rows come from their own configurations in the same CI run.

What is still open is in `signoff/pending`, and CI prints it:
- The drawn array's own read row misses its 1.1 ns at slow on its worst case by 0.031 ns: 1.131 ns, where the pair moves apart and the column's own WBLB moves against the read. The 1 um gap inside each pair took it from 1.378 ns, unmirrored columns are slower (1.551 ns), and a 1.5 um gap reads in 1.096 ns, too close to the limit to show it met (`doc/attempts/array-read-worse-case.md`).
- The sign-off misses its 320 CPU minutes: the clean-clone runs of 918db5d and 4bc8059 took 365 and 391 CPU minutes (57.5 and 61.1 minutes on 8 cores), so a 2-core machine would need about three hours. The run of 48ba5b9, with the same circuit and the same figures, took 735 CPU minutes and 115.1 minutes on a machine of 8 slower cores, within 5 minutes of CI's 120 (`doc/cost.rst`, `doc/attempts/ci-cost.md`).
- ISSRA-32, the second bank, is not built.

## Building and checking

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Magic, KLayout, Yosys (with read_slang built in), Icarus Verilog, the stock OpenROAD flow under `$FLOW_HOME` with its OpenROAD and OpenSTA, Python 3.11 with numpy and matplotlib, and the project's sign-off command `signoff`, which judges every row of the specification, the layout's DRC and LVS and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws the bitcell and array, extracts the array and writes its write word line loads, synthesises the sequencer, writes the bench stimulus, then runs the pattern programs on the whole macro at typical |
| `make check` | the test command: Python tests, `signoff run` on every configuration in `signoff/`, and the list of what is still open |
| `make block-NAME CORNER=fast` | one block deck of `benches/blocks/` at a corner (typ, slow, fast, sf, fs; `VDD=` and `TEMP=` override it), with plain ngspice |
| `make crossings` | every block deck at the 16 crossings of process, supply and temperature that CI does not run, one job per core, then `doc/crossings.rst` |
| `make layout-images` | the bitcell and array pictures in `doc/images/` |
| `make sequencer-bench` | the sequencer's self-checking Icarus bench and its reset test |
| `make sequencer-flow` | the sequencer through the stock OpenROAD flow, with its routing violations and slacks |
| `make model-corners` | the model bench at typ, slow and fast, into `build/model/` |
| `make datasheet-runs` | the whole-macro runs and the port setup and hold search at slow, fast, sf and fs that the datasheet quotes |
| `make datasheet-plots` | the datasheet's plots in `doc/images/` from those runs, and a packet replayed through the model |
| `signoff sim signoff/issra.toml BENCH --corner typ` | one bench at one corner while you work |

`.ci/run` installs the Python packages that the checks use and calls `make check`.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/issra.toml` | models | every row of the specification on the whole macro, with the drawn array extracted |
| `signoff/issra_bitcell.toml` | analog | the drawn bitcell: DRC, LVS, its read bitline swing, and the planted layout fault |
| `signoff/issra_array.toml` | analog | the drawn array: DRC, LVS and the critical column's read delay |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bitcell, write decoder, write driver, read decoder, read buffer, sleep block |
| `spice/` | array, core and top, hand-written above the leaf cells |
| `layout/` | Magic Tcl scripts of the bitcell and the array, their shared drawing procedures, and the picture generator |
| `rtl/`, `synth/` | sleep sequencer in SystemVerilog and its Yosys script |
| `flow/` | the sequencer's configuration, constraints and run script for the stock OpenROAD flow |
| `benches/` | ngspice testbenches of the specification rows; `benches/blocks/` holds one deck per block, `benches/model/` the model bench's decks, `benches/hold_snm/` the hold SNM decks, `benches/drawn/` the decks of the drawn cells, `benches/sequencer/` the Icarus benches |
| `issra/` | stimulus generator, measurements, write word line loads of the extracted array, the model and its bench, workload replay, port timing search, datasheet plots, crossing table, netlist writer for the sequencer |
| `tests/` | Python tests; `tests/cases/` holds the bench definitions, `tests/faults/` the planted faults |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, recorded attempts, cost and tolerance records, crossing table, plots and layout pictures |
