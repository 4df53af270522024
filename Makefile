# ISSRA build
SHELL := bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all build acceptance netlists check clean
all: build acceptance
build: netlists

# netlist leaf cells
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# plain ngspice set-up for block decks
$(BUILD)/ngspice/.spiceinit:
	@mkdir -p $(@D)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi '$$f'"; done; } > $@

# run one block deck at typical: make block-NAME
block-%: netlists $(BUILD)/ngspice/.spiceinit
	@mkdir -p $(BUILD)/blocks/$*
	cd $(BUILD)/blocks/$* && SPICE_USERINIT_DIR=$(abspath $(BUILD)/ngspice) PDK=ihp-sg13g2 ngspice -b $(abspath benches/blocks/$*.sp) | tee run.log

-include mk/*.mk

clean:
	rm -rf $(BUILD)

# typical acceptance run: the three patterns on the whole macro
acceptance: build
	signoff sim signoff/issra.toml patterns --corner typ --out $(BUILD)/acceptance

# tests, then the sign-off of every configuration, then what is still open
.PHONY: test signoff check
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending
