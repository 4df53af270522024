# Flow timing stops on an unannotated clock load

## Symptom
The first OpenSTA run on the routed sequencer found one driver without parasitics after reading the flow's SPEF. `report_parasitic_annotation -report_unannotated` listed `clkload0/Y`, so a check that rejected any unannotated driver stopped every run of `flow/run.sh`, although no wire was missing from the extraction.

## Cause
To even out the load on the gated clock's leaf nets, the clock tree builder adds a dummy load, an sg13g2_inv_1 (`clkload0`) whose input hangs on a leaf net and whose output is left unconnected. A pin with no net has nothing to extract, so OpenRCX writes nothing for it and OpenSTA reports it as an unannotated driver.

## Fix
The timing script (`flow/sta.tcl`) looks up the net of each unannotated driver and passes only those with no net. Any driver that has a net but no parasitics still stops the run with an error, so a SPEF that misses real wires cannot pass.
