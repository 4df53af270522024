# sleep sequencer from RTL to kit-cell SPICE
SEQ_DIR   := $(BUILD)/sequencer
SEQ_RTL   := rtl/issra_sequencer.sv
SEQ_PORTS := CLKB SLEEP RST_N ISO PERIPH_OFF ARRAY_OFF READY

.PHONY: sequencer
build: sequencer
sequencer: $(SEQ_DIR)/issra_sequencer.spice

$(SEQ_DIR)/issra_sequencer.json: $(SEQ_RTL) synth/issra_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp SEQ_OUT=$(SEQ_DIR) SEQ_RTL=$(SEQ_RTL) yosys -q -l $(SEQ_DIR)/yosys.log -c synth/issra_sequencer.tcl
	@test -s $@

$(SEQ_DIR)/issra_sequencer.spice: $(SEQ_DIR)/issra_sequencer.json issra/stdcell_netlist.py
	$(PYTHON) -m issra.stdcell_netlist $< -o $@ --ports "$(SEQ_PORTS)"

# the bench simulates the synthesised netlist and writes its ARRAY_CLAMP nodesets
block-sequencer: sequencer

# second run of the bench: a copy of the deck in the run folder that starts
# from the ARRAY_CLAMP operating point (nodesets from issra/sequencer_state.py)
SEQ_RUN := $(BUILD)/blocks/sequencer
block-sequencer: $(SEQ_RUN)/clamp_nodeset.inc $(SEQ_RUN)/sequencer_clamp.sp

$(SEQ_RUN)/clamp_nodeset.inc: $(SEQ_DIR)/issra_sequencer.spice issra/sequencer_state.py $(SEQ_RTL)
	@mkdir -p $(@D)
	$(PYTHON) -m issra.sequencer_state $< ARRAY_CLAMP xseq --vdd vdd --card both --rtl $(SEQ_RTL) > $@.tmp
	mv $@.tmp $@

$(SEQ_RUN)/sequencer_clamp.sp: benches/blocks/sequencer.sp
	@mkdir -p $(@D)
	sed -e '/^\.control/,/^\.endc/d' -e '/@run1/d' -e 's/^\*@run2 //' \
	    -e 's|\.\./\.\./build/sequencer/|../../sequencer/|' \
	    -e '1s/.*/ISSRA sequencer run 2: start from ARRAY_CLAMP nodesets, then wake/' $< > $@

# Icarus benches: random against the reference model, then the reset test
.PHONY: sequencer-bench
sequencer-bench: sequencer
	bash benches/sequencer/run.sh bench
	bash benches/sequencer/run.sh reset
