* ISSRA macro

.subckt issra_top CLKA WEA0 WEA1 AA0 AA1 AA2 AA3
+ DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 DA10 DA11 DA12 DA13 DA14 DA15
+ CLKB REB AB0 AB1 AB2 AB3
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ SLEEP READY RST_N VDD VSS
xcore CLKA WEA0 WEA1 AA0 AA1 AA2 AA3
+ DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 DA10 DA11 DA12 DA13 DA14 DA15
+ CLKB REB AB0 AB1 AB2 AB3
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ ISO PERIPH_OFF ARRAY_OFF READY VDD VSS issra_core

* estimated wire from the read decoder to the sequencer, 0.2 fF/um
cclkb_sequencer CLKB VSS 2f $ 10 um
xseq CLKB SLEEP RST_N ISO PERIPH_OFF ARRAY_OFF READY VDD VSS issra_sequencer
.ends issra_top
