# bench stimulus and start states
CASES := $(wildcard tests/cases/*.toml)
STIMULUS := $(CASES:tests/cases/%.toml=$(BUILD)/stimulus/%.sp)

.PHONY: stimulus
build: stimulus
stimulus: $(STIMULUS) $(BUILD)/stimulus/sequencer_ready.sp $(BUILD)/stimulus/sequencer_asleep.sp

$(BUILD)/stimulus/%.sp: tests/cases/%.toml issra/stimulus.py
	$(PYTHON) -m issra.stimulus $< --out $(@D)

$(BUILD)/stimulus/sequencer_ready.sp: $(BUILD)/sequencer/issra_sequencer.spice issra/sequencer_state.py $(SEQ_RTL)
	@mkdir -p $(@D)
	$(PYTHON) -m issra.sequencer_state $< READY xdut.xseq --vdd vdd --card ic --rtl $(SEQ_RTL) > $@.tmp
	mv $@.tmp $@

$(BUILD)/stimulus/sequencer_asleep.sp: $(BUILD)/sequencer/issra_sequencer.spice issra/sequencer_state.py $(SEQ_RTL)
	@mkdir -p $(@D)
	$(PYTHON) -m issra.sequencer_state $< ARRAY_CLAMP xdut.xseq --vdd vdd --card both --rtl $(SEQ_RTL) > $@.tmp
	mv $@.tmp $@
