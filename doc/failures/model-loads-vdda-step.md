# Array rail capacitance read 20 times too high

## Symptom

The loads deck gave VDDA 2,250 fF for the array and 83 fF for one bitcell, and the path
deck's share of the rail came out negative.

## Cause

VDDA was stepped down last, after RWL15, RWLB15 and WWL15 had turned the access devices of
row 15 on. The bitlines, held at the supply by their sources, then drove current through the
open devices into the lowered rail, and that charge was counted as capacitance.

## Fix

VDDA now dips by a tenth of the supply and returns before any read or write line moves, so
every access device is off. The array then reads 987 fF at typical, about 3.9 fF per cell.
