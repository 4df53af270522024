# Read access stretch against the array layout

The read bitline (RBL) of each column is a Metal2 wire that runs the full 60.8 um height of the
array over 16 cells. It is never precharged, so its swing after the read word lines change is
the largest part of the read access time. Each RBL also couples to the wires beside it. A
neighbour that stays still adds its coupling to the load once. A neighbour that moves the other
way adds it twice, and one that moves the same way takes it away. The read access bench therefore
reads the critical word (row 15) twice over, once as 0x5555 after 0xAAAA (each bit moves
against its neighbours, "apart") and once as 0xFFFF after 0x0000 ("together"), and reports the
worse. The specification's stretch row asks for at most 3 ns at slow, 1.08 V, at 0 and 85 C.

In the first drawn array the odd columns were mirrored, so the RBLs of columns 2k and 2k+1 ran
0.92 um apart (0.72 um edge to edge) along the whole column. The three attempts below change
the layout to take that pair coupling out of the read. None of them is drawn: the mirrored
array stays, and the stretch row stays missed at 3.206 ns (see Result). The last two sections
follow the read decoder change and end with a 1 um gap inside each mirrored pair, which is now
drawn and meets the stretch.

## How the figures were made

Every access time below comes from the read access bench with the schematic periphery and the
extracted array:

    signoff sim signoff/issra.toml read_access --corner slow --at temp=0,85 -j 2 --out RUN

Each ngspice run of it that ran to its end took 223 to 273 s of analysis time. The drawn checks
of both cells come from `signoff run signoff/issra_bitcell.toml --only drc,lvs,pex` and the same
command on `signoff/issra_array.toml`. The capacitances are the sums of the capacitors that
Magic's extraction writes on each RBL in `build/signoff/issra_array/netlists/issra_array.spice`,
for an inner column (column 4). They hold wire capacitance only, because the junctions of the 32
devices on each RBL come with the transistor models.

## Starting point: mirrored columns

| Item | Value |
|---|---|
| Bitcell pitch | 4.83 x 3.80 um |
| Array bounding box | 78.40 x 60.86 um, 4771.4 um2 |
| RBL wire capacitance | 15.16 fF |
| Coupling to the paired RBL | 4.73 fF |
| Read access, apart, 0 / 85 C | 3.206 / 2.877 ns |
| Read access, together, 0 / 85 C | 2.669 / 2.420 ns |

The apart case misses the stretch at 0 C by 206 ps. The two cases differ by 537 ps at 0 C for
the 9.5 fF that the pair coupling adds (twice 4.73 fF), about 57 ps per fF.

## Attempt 1: a VSS shield between the paired RBLs

A Metal2 wire 0.20 um wide was drawn in the array on the shared edge of every mirrored pair,
0.26 um from each RBL, and tied by Via1 to the VSS rails between rows. The bitcell was not
changed, and the bounding boxes stayed the same. The first draw also placed vias on the half
rails at the array's top and bottom edges, which failed M2.c1 (Metal2 endcap over Via1). Those
vias were dropped, and both cells then passed DRC and LVS.

| Item | Value |
|---|---|
| RBL wire capacitance | 22.04 fF |
| Coupling to the paired RBL | 1.10 fF |
| Coupling to VSS | 11.90 fF (1.09 fF before) |
| Read access, apart, 0 / 85 C | 3.242 / 2.878 ns |
| Read access, together, 0 / 85 C | 3.204 / 2.817 ns |

The shield is slower in both cases. At 0.26 um the shield takes 10.8 fF more than the VSS wires
took before, while the pair coupling that it removes was worth 7.3 fF in the apart case. A
shield only gains where it can sit well away from both RBLs, which needs a wider cell.

## Attempt 2: columns not mirrored

Every column was placed in the same orientation, so each RBL runs 0.56 um (edge to edge) from
the write bitline (WBL) of the next column, which stays still during a read. No RBL has another
RBL within the pitch. Only the array script changed. The bounding boxes stayed the same, both
cells passed DRC and LVS, and the planted layout fault that leaves out the RBL's via still
fails LVS.

| Item | Value |
|---|---|
| RBL wire capacitance | 15.98 fF (13.49 fF on column 15, at the array's edge) |
| Coupling to another RBL | 0.00 fF |
| Coupling to the next column's WBL | 5.04 fF |
| Read access, apart, 0 / 85 C | 2.892 / 2.600 ns |
| Read access, together, 0 / 85 C | 2.969 / 2.649 ns |

The stretch is met by 31 ps at 0 C and 351 ps at 85 C. The together case is now the slower
one. Its word lines arrive at the same time as in the apart case, but its RBLs reach half supply
69 ps later (see the path split below). That difference was not taken apart further. It does not
come from coupling between RBLs, of which there is none.

## Attempt 3: RBL on Metal4, columns not mirrored

The RBL was lifted from the cell's Metal1 strap to Metal4 through an M2 pad (0.25 x 0.635 um),
an M3 pad (0.30 x 0.55 um) between the RWL and RWLB tracks, and stacked Via2 and Via3. The
Metal4 wire is 0.20 um wide, and the array labels RBL on Metal4. The columns were not mirrored,
as in attempt 2. The via that joins the strap to the RBL stayed where it was, and the planted
layout fault that leaves it out still fails LVS. The bounding boxes stayed the same, and both
cells passed DRC and LVS.

| Item | Value |
|---|---|
| RBL wire capacitance | 13.25 fF |
| Coupling to another RBL | 0.73 fF to each neighbour |
| Coupling to the next column's WBL | 1.44 fF |
| Read access, apart, 85 C | 2.591 ns |
| Read access, together, 85 C | 2.521 ns |

At 0 C the bench stopped at 72.6 ns with "timestep too small" on `xbclka.net1`, 2.5 ns after a
rising CLKA edge, during a write. This is the numerical stop described in the failure note
'Whole-macro runs stop with "timestep too small"', section What remained. The same deck with
other nodes saved stopped at the same time point. A bench that stops fails its row, and the
binding read access row would then be unmeasured, so this layout was not taken. At 85 C it is 58
ps faster than attempt 2.

## Result

| Layout | Apart, 0 C | Together, 0 C | Apart, 85 C | Together, 85 C | Area |
|---|---|---|---|---|---|
| Mirrored columns | 3.206 ns | 2.669 ns | 2.877 ns | 2.420 ns | 4771.4 um2 |
| 1: VSS shield | 3.242 ns | 3.204 ns | 2.878 ns | 2.817 ns | 4771.4 um2 |
| 2: not mirrored | 2.892 ns | 2.969 ns | 2.600 ns | 2.649 ns | 4771.4 um2 |
| 3: Metal4 RBL, not mirrored | stopped | stopped | 2.591 ns | 2.521 ns | 4771.4 um2 |

Attempt 2 meets the stretch on the read access bench at both temperatures at no cost in area,
and it was tried on the whole macro, with the schematic periphery and the extracted array:

| Bench | Corner | Result |
|---|---|---|
| patterns, programs 1 to 3 | typ | 256 of 256 bits each, margin 600 mV |
| traffic | typ | 512 of 512 bits, margin 600 mV, 27.5 uW |
| array_read (extracted array alone) | slow | 0.870 ns on column 15, at most 1.1 ns |

These come from `signoff sim signoff/issra.toml patterns --corner typ -j 1`, the same command
for `traffic`, and `signoff sim signoff/issra_array.toml array_read --corner slow -j 1`. The
planted fault that swaps the width and length of the read buffer's keeper is still caught. With
it applied, the read access bench at slow, 0 C (`--at temp=0 -j 1`) read 48 of 80 bits and
missed the 6 ns row.

## Cost of unmirroring

In this bitcell the n-well is a stripe across the whole cell, the well and substrate taps lie in
rows along the top and bottom edges, and no contact or well crosses a column edge. Mirroring the
columns therefore shared nothing, and unmirroring costs no area. At the column edge the read
strip's diffusion, 0.31 um inside the right edge, now faces the core NMOS strip, 0.15 um inside
the left edge, with 0.46 um between them (0.30 um and 0.62 um in the mirrored array).

What is given up is electrical. Each RBL now couples 5.04 fF to the next column's WBL, against
1.23 fF to its own column's WBLB before. A write on port A swings that WBL during a read on
port B and kicks the RBL by at most 0.34 V at 1.08 V, a figure from wire capacitance alone and
smaller with the device and buffer load. The traffic bench runs both ports with CLKB a
quarter period behind CLKA and read every bit on this layout, but no bench lines a write up
with a read bitline's transition, so the kick during a read was not simulated.

## Why attempt 2 is not drawn

Attempt 2 moves the coupling from the paired RBL to the next column's WBL (5.04 fF, more than
the 4.73 fF of the pair), and that WBL belongs to the write port, whose clock is independent of
CLKB. The write drivers move WBL about 1.5 ns after CLKA falls whenever the data changes, and a
user may place that edge anywhere in the read. A WBL that falls while the RBL beside it rises
then adds its coupling twice, as the paired RBL did, so the worst legal read on attempt 2 is
estimated at about the 3.2 ns of the mirrored apart case, and the 2.969 ns above holds only while
port A is idle. Between reads the same edge kicks an RBL that only the keeper holds, estimated at
up to 0.34 V from wire capacitance, and no bench covers either case yet. On the mirrored array
the pair moves only on reads of the same row, with the read's own timing, which the read access
bench now measures. The mirrored array therefore stays drawn, and `read_access_stretch` stands in
`signoff/pending` with its best figure of 3.206 ns at slow, 0 C. A layout that keeps both the
paired RBL and the WBL away from each RBL needs a wider cell or the Metal4 route of attempt 3,
whose 0 C run must first run through.

## Where the remaining time is

The split below comes from attempt 2 at slow, 0 C, where no pair coupling is left, so it shows
what the circuit itself takes. It was taken from a copy of that run's 0 C
deck with the read path's inner nodes added to its `.save` and `wrdata` lines, run with
`ngspice -b run.sp` (269 s of analysis time). The times run from CLKB at 50% to each node at
50%, on the worst read, 0xFFFF after 0x0000, where every RBL rises.

| Node | Time from CLKB | Stage |
|---|---|---|
| RWL15 rises | 0.898 ns | clock and decode |
| RWLB15 falls | 1.250 ns | clock and decode, RWLB driver |
| RBL0 rises | 2.339 ns | cell and RBL |
| QB0 rises | 2.969 ns | read buffer |

A rising RBL is pulled up mainly through the PMOS half of the transmission gate, which turns
on with RWLB, 0.35 ns after RWL. Clock and decode thus hold 1.25 ns (42%), the cell and RBL
1.09 ns (37%) and the read buffer 0.63 ns (21%). On the falling read (0x0000 after 0xFFFF)
RBL0 falls at 1.678 ns and QB0 at 2.274 ns, so the falling edge has 0.7 ns in hand.

Column 15, at the array's edge, has no bitline on its right and is now the lightest column, so
the inner columns set the access time (QB14 at 2.969 ns against QB15 at 2.840 ns on the same
read). A bench that times column 15 alone as the critical column no longer sees the worst one.

The largest part is clock and decode up to RWLB, so further margin at 0 C would come first from
the RWLB path of the read decoder and then from the RBL load. Attempt 3 gives about 60 ps more
at 85 C, but it has not run through at 0 C.

## After the byte-write enables

The far byte's write word line now runs on its own Metal3 track between the near byte's line
and RWL, 0.375 um from each, over columns 0 to 7. That track adds 6.2 fF of coupling to each
RWL (27.0 fF against 24.3 fF in all, model bench loads at typ), and the whole core reads in
3.270 ns at slow, 0 C and 2.933 ns at 85 C with the pairs apart, against 3.206 and 2.877 ns
before (read_access bench, clean-clone CI). A scratch copy of the array with the far track
between RWL and RWLB was extracted but not drawn clean or simulated. It needs a Metal4 bridge
and two vias per row at column 8, and it gives WWL15_1 5.5 fF to RWL15 and 3.8 fF to RWLB15,
which move in opposite directions, with 1.7 fF left between WWL15_0 and RWL15. It is not an
attempt on this row yet, because no bench has run it.

## RWLB from the predecode lines

In the read decoder RWLB was made by an inverter on RWL, so it fell a whole stage after RWL
rose. RWLB is now a NAND2 of the row's predecode lines P and Q on VDD, placed beside the row's
NAND2 (RN), so it falls with RN, a stage ahead of RWL. The RWL driver, the bitcell, the array
and the read buffer are unchanged.

| Device | Gate | Size (W/L, um) | Role |
|---|---|---|---|
| MBAN | P | 1.0 / 0.13 | clocked input, next to RWLB |
| MBBN | Q | 2.0 / 0.13 | static input, twice MBAN so that P carries the smaller gate |
| MBAP | P | 0.3 / 0.13 | raises RWLB at the falling clock |
| MBBP | Q | 0.15 / 0.13 | holds RWLB high while Q is low |
| MQOP, MQIP | ISO, QN | 1.2 / 0.26, 1.2 / 0.13 | Q is now a NOR of QN and ISO on VDD (was an inverter on VDDP) |
| MQIN, MQON | QN, ISO | 0.3 / 0.13, 0.15 / 0.13 | pull Q low, the ISO device while isolated |
| MPIP | PN | 1.4 / 0.13 (was 0.6) | P now also drives four RWLB gates |
| MPCN, MPAN, MPBN | CK, ALB1, ALB0 | 0.6 / 0.13 (was 0.4) | lower PN under the wider MPIP |

While ISO is high, MQON holds every Q line low, so MBBP holds every RWLB high, and both gates
sit on VDD with their n-wells on VDD. P comes from VDDP and reaches gates only, so no line that
is held high connects to the collapsed VDDP. Q now comes from VDD and still drives the gates of
the RN NAND2, which is on VDDP. The RWL driver keeps its ISO devices (MWIP, MWIN).

### Path split before and after

Both columns come from a copy of the slow, 0 C deck that `signoff sim signoff/issra.toml
read_access --corner slow --at temp=0 -j 1` assembles (schematic periphery, extracted array),
with the decoder's inner nodes, RWL15, RWLB15 and every RBL added to its `.save` and `wrdata`
lines. The after column is that deck with the changed decoder netlist, run with `ngspice -b
run.sp` (255 s of CPU time against 276 s before). The times run from CLKB at 50% to each node
at 50%. The worst rising read is 0xAAAA after 0x5555 on column 7. Its falling bits (column 6,
the worst) are in the same read.

| Node | Before | After |
|---|---|---|
| CK rises | 0.207 ns | 0.217 ns |
| P3 rises | 0.480 ns | 0.444 ns |
| RN15 falls | 0.604 ns | 0.543 ns |
| RWL15 rises | 0.921 ns | 0.911 ns |
| RWLB15 falls | 1.293 ns | 0.599 ns |
| RBL7 rises | 2.650 ns | 2.320 ns |
| QB7 rises | 3.270 ns | 2.940 ns |
| RBL6 falls | 1.751 ns | 1.450 ns |
| QB6 falls | 2.336 ns | 2.033 ns |

On the falling read of the bench (0x0000 after 0xFFFF, column 7), RWLB15 falls at 0.599 ns
(1.296 ns before), RBL7 at 1.358 ns (1.626 ns) and QB7 at 1.909 ns (2.178 ns).

RWLB now falls 0.31 ns before RWL rises, and the rising read gains 0.33 ns. The gain is smaller
than the 0.69 ns by which RWLB moved, because the rising bitline still needs the NMOS half of
the gate as it nears half supply, so the time of RWL still counts. With MPIP at 0.6 um and the
RWLB NAND2 at 0.7 and 1.4 um, the P line's four new gates held RWL back to 1.039 ns, and the
first read (0x5555 after 0xAAAA) took 3.107 ns on the same deck stopped at 46 ns. The wider
MPIP and the predecoder's 0.6 um NMOS bring RWL back to 0.91 ns.

### Corners

RWLB falls before RWL rises at each corner below. These figures come from the same deck
stopped at 46 ns, after the first read (0x5555 after 0xAAAA), with the MOS corner, supply and
temperature changed. The resistor and capacitor libraries stay at their slow corner, because
they carry no device of the read path.

| Corner | RWL15 rises | RWLB15 falls | QB rising, worst |
|---|---|---|---|
| ss, 1.08 V, 0 C | 0.912 ns | 0.597 ns | 2.932 ns |
| sf, 1.08 V, 0 C | 0.664 ns | 0.462 ns | 1.883 ns |
| fs, 1.08 V, 85 C | 0.739 ns | 0.464 ns | 1.970 ns |
| ff, 1.32 V, 85 C | 0.384 ns | 0.256 ns | 0.882 ns |

### Result

| Figure | Corner | Before | After |
|---|---|---|---|
| read access, pairs apart, 0 C | slow | 3.270 ns | 2.940 ns |
| read access, pairs apart, 85 C | slow | 2.933 ns | 2.612 ns |
| read access, together, 0 / 85 C | slow | 2.744 / 2.48 ns | 2.351 / 2.109 ns |
| read access, falling bits, 0 / 85 C | slow | 2.336 ns / not run | 2.033 / 1.976 ns |
| retention current | fast | 0.653 uA | 0.650 uA |
| model read access, mean plus 4 sigma | typ | 1.939 ns | 1.691 ns |
| model against the extracted critical column | typ | 5.49% | 3.95% (1.576 against 1.516 ns) |
| model read energy ratio, read_energy sequence | typ | not compared | 33.3% (fixed 0.161 pJ, random 0.484 pJ) |

The after column comes from `signoff sim signoff/issra.toml read_access --corner slow --at
temp=0,85`, `signoff sim signoff/issra.toml sleep --corner fast` and `signoff sim
signoff/issra.toml model --corner typ`, on the schematic periphery with the extracted array.
The before figures at slow, 0 C come from the same read_access command on the unchanged
decoder, and the others from the clean-clone CI run of db28abb. On these two data cases the
stretch row (3 ns) is met at both temperatures, with 60 ps to spare at 0 C. The case with the
write bitlines moving inside the read (next section) takes that margin away. The read_energy bench was not run, so the
energy row rests on the model. Its fixed energy of 0.161 pJ is above the 0.145 pJ that the
read_energy bench measured before, because P now swings four more gates and PN a wider MPIP on
every read, and its ratio of 33.3% is inside the 35% limit.

The planted fault that draws MWIP and MWAP ten times too long now slows RWL alone. RWLB still
falls on time, so a rising bitline crosses half supply through the PMOS half before RWL does,
and a falling one waits for RWL. The model bench timed its bitline part from RWL and stopped
on a negative part (see the failure note 'Model bitline part timed from RWL'). With the part
timed from the first of the two word lines, the fault gives 4.697 ns against the 3 ns of
model_access_4sigma_typ (4.81 ns before), from `signoff sim signoff/issra.toml model --corner
typ` on a scratch copy of the schematic with the patch applied.

## Write bitlines moving inside the read, and a gap inside each pair

The read access bench now reads the critical word a third way: 0x5555 after 0xAAAA again, with
CLKB moved later behind CLKA so that the write bitlines move inside the read. They move when the
data latches reopen after CLKA falls, about 2.7 ns after the falling edge at slow, 0 C, and DA
makes the same transition as the word read, so each WBLB falls while the RBL of its column
rises. In the mirrored array the RBL couples 1.23 fF to its own column's WBLB. The offset was
found by running the bench at slow, 0 C with several offsets (`signoff sim signoff/issra.toml
read_access --corner slow --at temp=0 -j 1` on copies whose case file sets
`write_edge_delay_ns`). Times are from CLKB at 50%, schematic periphery with the extracted array
and the decoder of the section above.

| CLKB behind CLKA | WBLB14 falls | RBL14 rises | Read access, this case |
|---|---|---|---|
| 24.80 ns | 2.914 ns | 2.326 ns | 2.991 ns |
| 24.95 ns | 2.764 ns | 2.316 ns | 3.022 ns |
| 25.10 ns | 2.617 ns | 2.296 ns | 3.034 ns |
| 25.40 ns | 2.312 ns | 2.381 ns | 3.011 ns |
| 25.70 ns | 2.014 ns | 2.401 ns | 3.015 ns |
| 26.00 ns | 1.711 ns | 2.394 ns | 3.016 ns |

On the array without a gap this case misses the stretch at 0 C by 34 ps, against 2.939 ns with
the write bitlines still. An edge a little after the RBL's own crossing is the slowest, because
it pulls the bitline back while the read buffer is still switching.

The same case on the two layouts of "Array read delay on its worst data cases", each with CLKB
25.10 ns behind CLKA:

| Layout | Apart | Together | Write bitlines moving |
|---|---|---|---|
| Mirrored, no gap | 2.939 ns | 2.350 ns | 3.034 ns |
| Not mirrored | 2.583 ns | 2.689 ns | 3.283 ns |
| Mirrored, 1 um gap inside each pair | 2.629 ns | 2.412 ns | 2.693 ns |

The unmirrored array is the slowest once the next column's write bitline moves against the read,
so it was not taken. The 1 um gap takes the pair coupling from 4.73 to 1.92 fF. Its own offset
sweep at slow, 0 C gave 2.693, 2.720, 2.724 and 2.703 ns with CLKB 25.1, 25.3, 25.5 and 25.7 ns
behind CLKA, and a clean-clone CI run of the gapped array, which was stopped before its end,
gave 2.724 ns at 0 C and 2.412 ns at 85 C, which meets the stretch. The gap was then taken out again, because on the gapped array
the sleep bench's awake start did not finish within its 60 minutes at fast and at sf (failure
note 'Sleep bench stalls on the gapped array'). The drawn array has no gap, the bench places CLKB
25.1 ns behind CLKA, and the stretch is missed at 0 C on the case with the write bitlines moving.
The figures of the committed circuit at 0 and 85 C come from the clean-clone CI run that
`doc/cost.rst` and the README quote.

## The gap drawn again

The sleep bench's stall was later traced to the Sparse solver's gmin stepping towards the awake
point, which stalled on the array without the gap too, and the bench now finds that point with
KLU (failure note 'Sleep bench's awake start stalled at sf with the RWLB gates on VDD'). On the
gapped array it then held every bit at all five corners (failure note 'Sleep bench stalls on the
gapped array', Later fix), so the gap is drawn again, with the write timer's copy load of
20.5 fF and CLKB 25.5 ns behind CLKA for the read with the write bitlines moving, the slowest
offset of the gapped array's sweep above.

`signoff sim signoff/issra.toml read_access --corner slow -j 2` on a scratch clone of the
committed circuit (schematic periphery, extracted gapped array) gave:

| Case | 0 C | 85 C |
|---|---|---|
| Pairs apart | 2.629 ns | 2.347 ns |
| Together | 2.412 ns | 2.158 ns |
| Write bitlines moving inside the read | 2.724 ns | 2.412 ns |

The stretch of 3 ns is met at both temperatures, by 0.276 ns at 0 C. The whole core's read
access row keeps its 6 ns limit and the figure quoted in the README and the datasheet comes from
the clean-clone CI run named there.
