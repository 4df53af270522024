# sequencer through the stock OpenROAD flow
.PHONY: sequencer-flow
sequencer-flow:
	flow/run.sh
