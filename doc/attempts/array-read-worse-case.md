# Array read delay on its worst data cases

The drawn 16 x 16 array has a row of its own, `array_read_delay`, which allows at most 1.1 ns
from the read word line (RWL) at 50% at the array's edge to the read bitline (RBL) at 50% at the
read buffer, at typ, slow and fast. The RBL is a Metal2 wire over the whole column and is never
precharged, so the selected cell swings it against its own wire load and against whatever the
wires beside it do during the read. In the drawn array the odd columns are mirrored, so the RBLs
of columns 2k and 2k+1 run side by side, and each RBL also runs beside its own column's WBLB.

## The bench

The `array_read` bench writes rows 0 to 13 with 0 and then reads rows 14 and 15 in turn, every
5 ns, with the read buffers awake and loaded as in the macro. No write word line is high during
a read. Columns 13, 14 and 15 are timed in every read. Column 15 lies at the array's edge, and
columns 13 and 14 are inner columns whose surroundings are mirror images of each other. The
bench prints the worst edge of each case below, and the row judges `read_ns`, the worst of them.

| Case | Row 14 | Row 15 | Write bitlines | Figures |
|---|---|---|---|---|
| Together | 0x0000 | 0xFFFF | still | `together_rise_ns`, `together_fall_ns` |
| Apart | 0x5555 | 0xAAAA | still | `apart_rise_ns`, `apart_fall_ns` |
| Write bitlines moving | 0x5555 | 0xAAAA | one edge in each read | `wbl_rise_ns`, `wbl_fall_ns` |

In the apart case columns 2k and 2k+1 move in opposite directions, and both orders are read. In
the last case each column's WBL moves with its own RBL, so the column's WBLB moves against it, and
in an unmirrored array the next column's WBL moves against it too. The port A bitlines can move
at any time that CLKA and the data pins put them, so such an edge inside a read is legal. The
WBL edge comes 0.0 to 1.5 ns after the RWL source edge, 0.1 ns later in each of 16 reads. Rows 14
and 15 take turns and columns 13 and 14 sit alike, so the inner column is stepped through the
read in 0.1 ns steps.

The figure of that case peaks when the WBL edge lands just before the RBL reaches half supply. A
later edge meets an RBL that has already crossed and leaves the figure as in the apart case. Just
before the peak the figure rises by up to 0.5 ns per ns of edge time, so the real worst can lie up
to about 0.05 ns above the printed one. The bench's WBL drivers are `sg13g2_buf_1` cells, which
are stronger than the write driver's own output stage (0.40 and 0.60 um), and whether the late
edge disturbs QB after the crossing is not checked.

A measure that fails, or an RBL that does not start and end its read beyond 20% and 80% of the
supply on the right sides, ends the run with exit status 1 and no figure, so the row fails. The
transient runs with a 20 ps maximum step. The earlier single-case deck, rerun at slow in plain
ngspice from signoff's run folder, gave a rising figure of 0.7673 ns with that step against
0.7676 ns with 10 ps steps.

## How the figures were made

Every figure here is from the extracted array, with capacitance only, as signoff extracts it:

    signoff run signoff/issra_array.toml -j 1

The array without a gap and the drawn one were run with that command. The attempts were simulated with
the same command on a copy of the configuration whose `layout` key names the GDS that the
attempt's array script draws into `build/`. With each attempt's script,
`signoff run signoff/issra_array.toml --only drc,lvs,pex` then passed DRC and LVS and gave an
extracted netlist identical to the simulated one. Each corner took 377 to 435 s of ngspice
analysis time, about 20 CPU minutes for the three corners of one layout.

The capacitances are the sums of the capacitors that the extraction puts on each RBL in the
netlist under `build/signoff/issra_array/netlists/`, for column 14 unless stated. They hold wire
capacitance only.

| Layout | RBL wire | To the paired RBL | To its own WBLB | To the next column's WBL | Array area |
|---|---|---|---|---|---|
| Mirrored columns, no gap | 15.16 fF | 4.73 fF | 1.23 fF | none within the pitch | 4771.4 um2 |
| Attempt 1: not mirrored | 15.98 fF (13.48 fF on column 15) | none | 1.23 fF | 5.04 fF | 4771.4 um2 |
| Attempt 2: 1 um gap in each pair (drawn) | 13.17 fF | 1.92 fF | 1.23 fF | none within the pitch | 5258.3 um2 |

## Mirrored columns without a gap

| Corner | Together, rise / fall | Apart, rise / fall | WBL moving, rise / fall | `read_ns` |
|---|---|---|---|---|
| typ | 0.392 / 0.243 ns | 0.627 / 0.308 ns | 0.693 / 0.331 ns | 0.693 ns |
| slow | 0.768 / 0.420 ns | 1.250 / 0.527 ns | 1.378 / 0.566 ns | 1.378 ns |
| fast | 0.232 / 0.168 ns | 0.353 / 0.220 ns | 0.387 / 0.237 ns | 0.387 ns |

The row is missed at slow by 0.278 ns. The pair moving apart alone misses it by 0.150 ns, and the
WBLB moving against the RBL adds 0.128 ns more, with its edge 1.2 ns after the RWL source edge.
Columns 13 and 15 agree within 1 ps in every read, so the edge column is not lighter here.

## Attempt 1: columns not mirrored

This attempt changes only the array script: no column is turned, and the bitline ports follow. The bounding box stays the same, DRC and LVS pass, and the planted bitcell fault
that leaves out the RBL via still fails LVS (`signoff run signoff/issra_bitcell.toml --only faults`).

| Corner | Together, rise / fall | Apart, rise / fall | WBL moving, rise / fall | `read_ns` |
|---|---|---|---|---|
| typ | 0.485 / 0.293 ns | 0.492 / 0.289 ns | 0.770 / 0.420 ns | 0.770 ns |
| slow | 0.956 / 0.506 ns | 0.963 / 0.498 ns | 1.551 / 0.738 ns | 1.551 ns |
| fast | 0.286 / 0.205 ns | 0.290 / 0.203 ns | 0.446 / 0.295 ns | 0.446 ns |

With no RBL beside another, the apart and together cases agree within 8 ps, and both meet the
row at slow. Each RBL now runs 0.56 um from the next column's WBL, and a WBL edge inside the read
makes the slowest case of all: 1.551 ns at slow on the inner columns, with the edge 1.0 ns after
the RWL source edge (1.506 ns at 0.9 ns, and 0.944 ns at 1.1 ns, after the crossing). Column 15
has no WBL on its right and reads in at most 1.008 ns at slow in that case.

On this row's figures the unmirrored array is slower than the mirrored array without a gap by 0.173 ns at slow, and
it meets 1.1 ns only while the write bitlines stand still. On the whole core it is slower too.
The read access bench at slow, 0 C, with the read decoder that drives RWLB from the predecode
lines and the write bitlines moving inside the read (CLKB 25.1 ns behind CLKA), gave 3.283 ns
unmirrored against 3.034 ns mirrored without a gap (`signoff sim signoff/issra.toml read_access
--corner slow --at temp=0 -j 1` on a copy with each array script). It was not taken.

## Attempt 2: a gap between the mirrored columns

This attempt keeps the mirrored columns and places the two columns of each pair
1.00 um apart. The array script fills each gap with the cells' VSS and VDDA rails, the n-well and
the RWL and RWLB tracks, and the write word lines run across it as before. The RBLs of a pair are
then 1.72 um apart, edge to edge, and the array is 8 um wider (85.28 um of cells instead of
77.28 um). DRC and LVS pass.

| Corner | Together, rise / fall | Apart, rise / fall | WBL moving, rise / fall | `read_ns` |
|---|---|---|---|---|
| typ | 0.408 / 0.252 ns | 0.504 / 0.277 ns | 0.569 / 0.299 ns | 0.569 ns |
| slow | 0.799 / 0.437 ns | 0.999 / 0.476 ns | 1.131 / 0.517 ns | 1.131 ns |
| fast | 0.241 / 0.175 ns | 0.291 / 0.195 ns | 0.325 / 0.211 ns | 0.325 ns |

The pair coupling falls from 4.73 to 1.92 fF, and the apart case at slow from 1.250 to 0.999 ns,
which meets the row. The own WBLB moving against the read still adds 0.132 ns, so the worst case
misses by 0.031 ns. The together case is 0.031 ns slower than on the mirrored array without the
gap, because the wire that does not face the paired RBL, which counts in every case, grows from
10.43 to 11.25 fF.

On the whole core the gap brings the read access stretch within reach: the read access bench at
slow, 0 C gave 2.693 ns with the write bitlines moving inside the read, against 3.034 ns without
the gap, on the same command as attempt 1, and a clean-clone CI run of the gapped array, which
was stopped before its end, read every pattern at every corner. It costs 10.2% of array area and a write timer copy load of
20.5 fF in place of 19.2 fF, because each write word line is 8 um longer. It was drawn and then
taken out again, because the sleep bench's awake start on the gapped array did not finish within
its 60 minutes at fast and at sf (see the failure note 'Sleep bench stalls on the gapped array'),
and a bench that cannot run fails its rows. It is drawn again now (see Result).

The same script with a 1.50 um gap was drawn into `build/`, passed DRC and LVS, and was run at
slow alone with `signoff sim` on a copy of the configuration (`array_read --corner slow -j 1`).
It is not committed. Its pair coupling is 1.48 fF, its RBL wire 12.99 fF and its array area
5501.7 um2 (15.3% more). It reads in 0.964 ns with the pairs apart and 1.096 ns with the WBLB
moving, 4 ps inside the row and well within the sweep's 0.05 ns resolution, so it does not show
that the row is met.

## Result

| Layout | `read_ns`, typ | `read_ns`, slow | `read_ns`, fast | Worst case at slow | Area |
|---|---|---|---|---|---|
| Mirrored columns, no gap | 0.693 ns | 1.378 ns | 0.387 ns | pairs apart, WBLB moving | 4771.4 um2 |
| 1: not mirrored | 0.770 ns | 1.551 ns | 0.446 ns | next column's WBL moving | 4771.4 um2 |
| 2: 1 um gap in each pair (drawn) | 0.569 ns | 1.131 ns | 0.325 ns | pairs apart, WBLB moving | 5258.3 um2 |
| 2 with a 1.50 um gap (slow only) | not run | 1.096 ns | not run | pairs apart, WBLB moving | 5501.7 um2 |

The 1 um gap of attempt 2 is drawn. It was first taken out again because the sleep bench stalled
on it, and drawn back once that bench found its awake point with KLU (failure note 'Sleep bench
stalls on the gapped array', Later fix). `signoff run signoff/issra_array.toml` on a scratch clone
of the committed layout gave the same 1.131 ns at slow (0.325 ns at fast), as did the
clean-clone CI run of commit 918db5d, and the row stays
missed by 0.031 ns with the limit unchanged. The rest of the delay is the cell's own drive into
the RBL and the own-column WBLB moving against it, which a wider gap does not remove: the 1.50 um
gap reads in 1.096 ns, too close to the limit for the sweep's resolution to show it met, at
another 4.6% of array area.
