# Write data overwrote the word at the falling CLKA edge

## Symptom

The setup and hold search of the write port (`issra/port_timing.py`, slow corner, schematic
periphery with one column of cells) found that DA changed 4 ns after the rising CLKA edge was
still written. A DA change at any time in the high phase replaced the word written at the
rising edge. No sign-off bench showed it, because every bench changes its inputs 10 ns after the
falling clock edge.

## Cause

The write driver's data latch was transparent while CLKA was low, and it reopened at the falling
edge together with the decoder's word-line gate. At slow the bitline followed the new data
0.3 ns after CLKA fell, while the selected WWL fell to 50% only after 0.85 ns and to 0.3 V after
1.0 ns, so the cell was written again with the new data. A controller that launches DA from
flip-flops on the rising CLKA edge would have corrupted every word.

## Fix

The latch is now clocked by OPEN = NOR(CLKA, CLKDLY), where CLKDLY is CLKA delayed through two
inverters, the second with an 8 um long NMOS. OPEN falls one gate after CLKA rises, so the
latch closes as before, but it rises only after CLKDLY has fallen too. In the write deck of
`issra/port_timing.py` (schematic, one column) the latch output now moves
1.84 ns after CLKA falls at slow and 1.35 ns at fast, against 0.99 ns and 0.43 ns for the WWL
to fall to 0.3 V, and a DA change from the rising edge onwards leaves the word written at that
edge. The datasheet's hold times come from the search run on the fixed driver.

## Cost

The 8 um NMOS gate is charged on every CLKA cycle in each of the 16 drivers. The model bench
(`make model-corners`, schematic write path on the extracted array) gives a fixed write energy
of 0.557 pJ at typ against 0.089 pJ before the fix, and the write_path deck's supply current at
the crossings roughly doubled. The power of both ports at 20 MHz at typ rose from 18.6 uW (CI of
commit 8182da0) to 27.9 uW (traffic run of `make datasheet-runs`). This stays inside the plan's
1.0 pJ write budget and far below the specification's 150 uW. A current-starved
second inverter, whose long device has its gate on VDDP, was tried and dropped: the long device's
inverted channel shares charge with the output at once, so it gave only 0.24 ns of delay at fast.
One delay shared by all 16 drivers, driven from the write decoder, would save most of the energy
and is the change to make when the periphery is drawn.
