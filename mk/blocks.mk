# Block decks at one corner and at the crossings
BLOCKS := read_path write_path write_decoder bitcell sleep sequencer
NGSPICE_INIT := $(BUILD)/ngspice/.spiceinit
RUN_ENV := SPICE_USERINIT_DIR=$(abspath $(BUILD)/ngspice) PDK=ihp-sg13g2

# corners of the specification
PROCESS_typ := tt
PROCESS_slow := ss
PROCESS_fast := ff
PROCESS_sf := sf
PROCESS_fs := fs
VDD_typ := 1.20
VDD_slow := 1.08
VDD_fast := 1.32
VDD_sf := 1.08
VDD_fs := 1.08
TEMP_typ := 27
TEMP_slow := 0
TEMP_fast := 85
TEMP_sf := 0
TEMP_fs := 85

# only the command line overrides a corner, because TEMP is often set in the environment
CORNER ?= typ
ifneq ($(origin VDD),command line)
VDD = $(VDD_$(CORNER))
endif
ifneq ($(origin TEMP),command line)
TEMP = $(TEMP_$(CORNER))
endif
# the read and write paths run on the extracted array, which carries the drawn wires, and the
# write decoder on the write word line loads summed from it
ARRAY_NETLIST ?= $(BUILD)/extracted/issra_array.spice
WWL_LOADS := $(BUILD)/extracted/wwl_loads.inc

# crossings that CI does not run
CROSS_DIR := $(BUILD)/crossings
CROSS_PROCESSES := ss ff sf fs
CROSS_SUPPLIES := 1.08 1.32
CROSS_TEMPERATURES := 0 85
cross_points = $(foreach p,$(1),$(foreach v,$(CROSS_SUPPLIES),$(foreach t,$(CROSS_TEMPERATURES),$(p)-$(v)-$(t))))
CROSS_RUNS := $(foreach b,$(BLOCKS),$(addprefix $(b)-,$(call cross_points,$(CROSS_PROCESSES))))

CROSS_LOGS := $(CROSS_RUNS:%=$(CROSS_DIR)/%/run.log)

# one job per core unless make was given -j
ifneq ($(filter crossings,$(MAKECMDGOALS)),)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif
endif

# plain ngspice set-up for block decks
$(NGSPICE_INIT):
	@mkdir -p $(@D)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi '$$f'"; done; } > $@

# the read path deck takes its cells from cells.inc, as the model bench hands them to it
READ_PATH_CELLS := issra_read_decoder issra_read_buffer issra_sleep

# write a run folder's corner, cells and array: $(call setup_run,FOLDER,PROCESS,VDD,TEMP,ARRAY)
define setup_run
mkdir -p $(1)
printf '%s\n' '* $(2), $(3) V, $(4) C' '.lib cornerMOSlv.lib mos_$(2)' '.param vdd=$(3)' '.temp $(4)' > $(1)/corner.inc
printf '%s\n' '.include $(abspath $(5))' > $(1)/array.inc
printf '%s\n' '.include sg13g2_stdcell.spice' $(foreach cell,$(READ_PATH_CELLS),'.include $(abspath $(BUILD)/xschem/$(cell).spice)') \
  '.include $(abspath $(5))' > $(1)/cells.inc
printf '%s\n' '.include $(abspath benches/blocks/read_pins.inc)' > $(1)/pins.inc
endef

# run a block in its folder and end its log with the exit status: $(call run_block,BLOCK,FOLDER,VDD)
run_block = $(if $(filter bitcell,$(1)),$(run_python),$(run_ngspice))
run_ngspice = cd $(2) && { $(RUN_ENV) ngspice -b $(abspath benches/blocks/$(1).sp) 2>&1; echo "exit status $$?"; } > run.log
run_python = { $(RUN_ENV) PYTHONPATH=$(CURDIR) $(PYTHON) benches/blocks/$(1).py $(2) --vdd $(3) 2>&1; echo "exit status $$?"; } > $(2)/run.log

# run one block deck at a corner: make block-NAME CORNER=fast VDD=1.08 TEMP=0
block-%: netlists $(NGSPICE_INIT) $(ARRAY_NETLIST) $(WWL_LOADS)
	$(if $(PROCESS_$(CORNER)),,$(error unknown corner $(CORNER), use one of typ slow fast sf fs))
	@$(call setup_run,$(BUILD)/blocks/$*,$(PROCESS_$(CORNER)),$(VDD),$(TEMP),$(ARRAY_NETLIST))
	@echo "running $* at $(PROCESS_$(CORNER)), $(VDD) V, $(TEMP) C in $(BUILD)/blocks/$*"
	@$(call run_block,$*,$(BUILD)/blocks/$*,$(VDD))
	@$(PYTHON) -m issra.crossings check $(BUILD)/blocks/$*/run.log --block $*

# fields of a crossing's name, BLOCK-PROCESS-VDD-TEMP
cross_field = $(word $(1),$(subst -, ,$(2)))
cross_deck = $(call cross_field,1,$(1))
cross_array = $(ARRAY_NETLIST)

# run every block at every crossing, then write the table
.PHONY: crossings FORCE
crossings: $(CROSS_LOGS)
	$(PYTHON) -m issra.crossings table --out doc/crossings.rst $(CROSS_LOGS)

# a run that fails still leaves its log, so that the other runs and the table go on
# SEQ_RUN comes from mk/sequencer.mk, which is read after this file
.SECONDEXPANSION:
$(CROSS_DIR)/%/run.log: FORCE netlists sequencer $(NGSPICE_INIT) $(ARRAY_NETLIST) $(WWL_LOADS) $$(SEQ_RUN)/clamp_nodeset.inc $$(SEQ_RUN)/sequencer_clamp.sp
	@rm -rf $(@D)
	@$(call setup_run,$(@D),$(call cross_field,2,$*),$(call cross_field,3,$*),$(call cross_field,4,$*),$(call cross_array,$*))
	$(if $(filter sequencer,$(call cross_deck,$*)),@cp $(SEQ_RUN)/clamp_nodeset.inc $(SEQ_RUN)/sequencer_clamp.sp $(@D)/)
	@echo "running $*"
	@$(call run_block,$(call cross_deck,$*),$(@D),$(call cross_field,3,$*))
	@$(PYTHON) -m issra.crossings check $@ --quiet || true

FORCE:

# extracted array from the drawn layout
$(BUILD)/extracted/issra_array.spice: $(BUILD)/layout/issra_array.gds $(BUILD)/layout/issra_array.spice
	signoff extract signoff/issra_array.toml issra_array
	@test -s $@

# write word line loads of the extracted array, the one source for the write decoder bench and
# the port timing search, with the shared timer's copy load held to the far lines
build: $(WWL_LOADS)
$(WWL_LOADS): $(ARRAY_NETLIST) $(BUILD)/xschem/issra_write_decoder.spice issra/array_loads.py
	$(PYTHON) -m issra.array_loads $(ARRAY_NETLIST) --timer $(BUILD)/xschem/issra_write_decoder.spice --out $@
