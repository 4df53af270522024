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
