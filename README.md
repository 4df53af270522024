# ISSRA

ISSRA is a 16-word by 16-bit two-port SRAM hard macro on IHP SG13G2, built from sg13_lv MOS for 1.08 to 1.32 V and 0 to 85 C. It is the packet buffer of a low-power radio: port A writes received words while port B reads them out, each on its own 20 MHz clock. The read port uses a 10T single-ended cell, a 6T core with its own read inverter and transmission gate, which drives a read bitline that is never precharged. A bitline therefore moves only when the bit read differs from the last one on it, so read energy falls when successive words repeat their bits. Between packets the macro sleeps with its data held on a diode clamp.

```
  CLKA WEA AA[3:0] DA[15:0]                     CLKB REB AB[3:0]        SLEEP RST_N
     |    |     |       |                          |    |     |            |
 +---v----v-----v--+ +--v---------------+  +-------v----v-----v---+  +-----v------+
 | write decoder   | | write drivers x16|  | read decoder         |  | sequencer  |
 | latches, WWL    | | latch, WBL, WBLB |  | latches, RWL, RWLB   |  | kit cells  |
 +-------+---------+ +--------+---------+  +----------+-----------+  +--+--+--+---+
         | WWL[15:0]          | WBL, WBLB[15:0]       | RWL, RWLB[15:0]  |  |  |
       +-v--------------------v-----------------------v---+   ISO -----+  |  +--> READY
       |  bitcell array, 16 x 16 10T single-ended cells   |               |
       +------------------------+-------------------------+    PERIPH_OFF, ARRAY_OFF
                                | RBL[15:0]                               |
                     +----------v-----------+               +-------------v------------+
                     | read buffers x16     |---> QB[15:0]  | sleep block              |
                     | inverter, keeper,    |               | VDD -> VDDP header       |
                     | QB driver on VDD     |               | VDD -> VDDA header, clamp|
                     +----------------------+               +--------------------------+
```

## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem, estimated wire loads, no layout yet). All of them were made by `signoff run signoff/issra.toml` (the run that `make check` starts) on a clean clone, on this machine, at the configuration's `reltol=3e-4`. Its table lands in `build/signoff/issra/spec/table.md`. The one exception is the fs pattern rerun, made by `signoff sim signoff/issra.toml patterns --corner fs` at `reltol=1e-4`.

| Row | Limit | Result | Corner | Status |
|---|---|---|---|---|
| patterns: checkerboard, inverse, address-in-data, 256 bits each | 256 bits | 256 of 256 in the 12 runs at typ, slow, fast and sf; the 3 runs at fs stop in ngspice (256 of 256 in a rerun at reltol 1e-4) | every corner | pending |
| traffic: random writes and reads, every read checked | 512 bits | 512 | typ | met |
| read access, CLKB 50% to QB 50%, worst bit and edge | 6 ns (stretch 3 ns) | 2.07 ns at 0 C, 1.89 ns at 85 C | slow | met, stretch met |
| power, both ports at 20 MHz, random data and addresses | 150 uW | 12.98 uW | typ | met |
| read energy, same word over random words | 35% | 29.4% (fixed 0.098 pJ, random 0.33 pJ, 0.061 pJ a rising bitline) | typ | met |
| retention current, sequencer excluded, pins held high | 2 uA (stretch 0.7 uA) | 0.664 uA (0.27 nA through the pins) | fast | met, stretch met |
| clamp start-up, every bit held after 200 ms asleep | 256 bits | 256 | every corner | met |
| wake-up, SLEEP 50% to READY 50% | 300 ns | 150.1 ns | slow | met |
| first read after wake | 16 bits | 16 | slow | met |
| hold SNM at the retention voltage, mean - 4 sigma of 100 samples | 50 mV | 369 mV (mean 397, sigma 7.1) | slow, VDDA 0.892 V | met |
| | 50 mV | 347 mV (mean 394, sigma 11.7) | fast, VDDA 1.119 V | met |
| | 50 mV | 280 mV (mean 324, sigma 11.0) | fs, VDDA 0.837 V (project row) | met |
| cell mismatch, critical word written and read both ways, 20 samples | 32 bits | 32 of 32 in the 34 samples that ran; 6 samples stop in ngspice | sf, fs | pending |
| model against extracted read access | 15% | not built | typ | pending |
| sequencer bench, reset test, flow and slack | 0 failures, 0 violations, slack 0 | not built | | pending |
| all 256 bits after wake, CLKA parked high, WEA latch started at 1 (project row) | 256 bits | 256 | slow | met |
| rails at the end of the clamp start-up (project row) | 10 mV | VDDA within 0.7 mV; VDDP 18 mV (typ), 56 mV (slow), 46 mV (sf) | every corner | missed at typ, slow and sf, pending |
| bitcell area | reported | no layout yet | | pending |

The split figures in brackets are the benches' own printed figures (`fixed_pj`, `random_pj`, `per_rise_pj`, `pin_current_na`, `vret_mv`, `access_ns`). The runs that ngspice stops are explained in `doc/failures/traffic-timestep-too-small.md`, and everything still open is in `signoff/pending`.

## Building and checking

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Yosys (with read_slang built in), Python 3.11 with numpy, and the project's sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, synthesises the sequencer, writes the bench stimulus, then runs the three patterns on the whole macro at typical |
| `make check` | the test command: Python tests, `signoff run` on every configuration in `signoff/`, and the list of what is still open |
| `make block-NAME` | one block deck of `benches/blocks/` at typical, with plain ngspice |
| `signoff sim signoff/issra.toml BENCH --corner typ` | one bench at one corner while you work |

`.ci/run` installs the Python packages that the checks use and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bitcell, write decoder, write driver, read decoder, read buffer, sleep block |
| `spice/` | array, core and top, hand-written above the leaf cells |
| `rtl/`, `synth/` | sleep sequencer in SystemVerilog and its Yosys script |
| `benches/` | ngspice testbenches of the specification rows; `benches/blocks/` holds block decks |
| `issra/` | stimulus generator, measurements, netlist writer for the sequencer |
| `tests/` | Python tests; `tests/cases/` holds the bench definitions |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review, design failures, attempts and cost records |
