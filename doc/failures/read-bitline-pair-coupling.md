# Mirrored columns slow a read of opposite data

## Symptom
At slow, 1.08 V, the read access bench read 0x5555 after 0xAAAA in 3.206 ns at 0 C and 2.877 ns at 85 C, against 2.669 and 2.420 ns for 0xFFFF after 0x0000, and missed the 3 ns stretch row (`signoff sim signoff/issra.toml read_access --corner slow --at temp=0,85`, schematic periphery with the extracted array). The bench had read only the second case before, so the miss was not shown.

## Cause
Odd columns are mirrored, so the Metal2 read bitlines of columns 2k and 2k+1 run 0.72 um apart, edge to edge, over the whole column. The extracted array puts 4.73 fF between them out of 15.16 fF of wire on each. When one rises while the other falls, that coupling counts twice.

## Fix
The read access bench now reads both data cases in every run and reports the worse, and the model carries the pair coupling as a term of its own. Three layouts were tried to win the stretch back (`doc/attempts/read-access-stretch.md`). Unmirrored columns met it on the bench (2.969 ns at 0 C), but they put each read bitline beside the next column's write bitline, which the write port moves at a time of its own, so they are not drawn. The stretch row stays missed and is listed in `signoff/pending`.
