# bitcell and array layout from the Magic scripts
LAYOUT_DIR := $(BUILD)/layout
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC_BATCH = LAYOUT_OUT=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout layout-images
build: layout
layout: $(LAYOUT_DIR)/issra_bitcell.gds $(LAYOUT_DIR)/issra_array.gds $(LAYOUT_DIR)/issra_array.spice

$(LAYOUT_DIR)/issra_bitcell.gds: layout/issra_bitcell.tcl layout/draw.tcl
	@mkdir -p $(@D)
	$(MAGIC_BATCH) $< > $(LAYOUT_DIR)/issra_bitcell.log 2>&1 || { tail -20 $(LAYOUT_DIR)/issra_bitcell.log; exit 1; }
	@test -s $@ && test -s $(LAYOUT_DIR)/issra_bitcell.mag

$(LAYOUT_DIR)/issra_array.gds: layout/issra_array.tcl layout/draw.tcl $(LAYOUT_DIR)/issra_bitcell.gds
	$(MAGIC_BATCH) $< > $(LAYOUT_DIR)/issra_array.log 2>&1 || { tail -20 $(LAYOUT_DIR)/issra_array.log; exit 1; }
	@test -s $@

# LVS schematic of the array: the bitcell and a copy of spice/issra_array.sp
# without its estimated wire capacitors, which the drawn wires replace
$(LAYOUT_DIR)/issra_array.spice: spice/issra_array.sp $(BUILD)/xschem/issra_bitcell.spice
	@mkdir -p $(@D)
	{ echo "* ISSRA bitcell array for LVS, made by mk/layout.mk without the estimated wire capacitors"; \
	  cat $(BUILD)/xschem/issra_bitcell.spice; \
	  sed -e '/^[cC]/d' spice/issra_array.sp; } > $@.tmp
	@! grep -q '^[cC]' $@.tmp
	mv $@.tmp $@

# pictures for the documentation, from the GDS
layout-images: $(LAYOUT_DIR)/issra_bitcell.gds $(LAYOUT_DIR)/issra_array.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR) doc/images
