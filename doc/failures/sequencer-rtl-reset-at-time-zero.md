# The RTL sequencer missed a reset held low from time zero

Found while writing the Icarus benches of the sequencer (benches/sequencer/).

## Symptom

With RST_N declared as `logic RST_N = 1'b0`, the RTL outputs were xxxx in reset, while the
synthesised netlist gave 1000 (HEADER_ON). The random bench failed its check in reset, and the
reset test counted 272 unknown outputs, all on the RTL. With CLKB parked, the RTL stayed unknown
until the clock started.

## Cause

The RTL flops are `always_ff @(posedge gclk or negedge RST_N)`, so they reset on an edge of
RST_N. A value given in a declaration is set before simulation starts and makes no edge, and
a plain assignment at time 0 can run before the flop's process waits on its event list. The
kit's flip-flop model (ihp_dff_r) is level-sensitive on its reset, so the netlist is not
affected, and neither is silicon.

## Fix

Both benches declare RST_N without a value and drive it to 0 after `#0`, once every process
has started. The X to 0 step is a falling edge, and the RTL resets at time 0 like the netlist.
The reset test still fails on a flop that reset does not reach: with the READY flop's
RESET_B tied high in a copy of the netlist it counted 2858 unknown outputs, and with the state
left out of the RTL's reset branch 336.
