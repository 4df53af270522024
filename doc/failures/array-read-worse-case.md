# The drawn array misses its read row on opposite data

## Symptom
The array read row allows 1.1 ns from RWL to RBL and was met at 0.768 ns at slow while its bench
wrote every column alike. Read on its worst data cases, the drawn array takes 1.250 ns at slow
with the pairs apart and 1.378 ns with the write bitlines moving inside the read
(`signoff run signoff/issra_array.toml`, extracted array). Typ (0.693 ns) and fast (0.387 ns)
still meet it.

## Cause
Odd columns are mirrored, so the RBLs of columns 2k and 2k+1 run side by side and couple
4.73 fF out of 15.16 fF of wire. With the pair moving apart that coupling counts twice. The
column's own WBLB adds 1.23 fF, which also counts twice when port A moves it against the read.
The old bench moved every bitline together and left the write bitlines still, so it saw neither.

## Fix
The bench now reads every bitline together, the pairs apart and the pairs apart with the write
bitlines moving, and the row judges the worst. No layout change is drawn. Unmirrored columns
read in 1.551 ns at slow on the same bench, and a 1 um gap inside each mirrored pair in
1.131 ns. Both are recorded in "Array read delay on its worst data cases". The row stays missed
with its limit unchanged.
