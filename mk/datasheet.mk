# Datasheet runs and plots
DATASHEET_RUNS := $(BUILD)/datasheet
DATASHEET_JOBS ?= 2
IMAGES := doc/images

.PHONY: datasheet-runs datasheet-plots
datasheet-runs: build $(NGSPICE_INIT)
	signoff sim signoff/issra.toml sleep --corner typ,fast --at temp=0,27,55,85 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/sleep
	signoff sim signoff/issra.toml sleep --corner slow -j 1 --out $(DATASHEET_RUNS)/sleep_slow
	signoff sim signoff/issra.toml traffic --corner typ,slow,fast -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/traffic
	signoff sim signoff/issra.toml read_energy --corner typ -j 1 --out $(DATASHEET_RUNS)/read_energy
	signoff sim signoff/issra.toml wake --corner slow -j 1 --out $(DATASHEET_RUNS)/wake
	for corner in slow fast sf fs; do \
	  $(PYTHON) -m issra.port_timing $$corner -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/port_timing || exit 1; \
	done

# plots from the recorded runs of datasheet-runs and model-corners
datasheet-plots:
	$(PYTHON) -m issra.datasheet_plots retention $(DATASHEET_RUNS)/sleep/spec/sleep --out $(IMAGES)/retention_temperature.png
	$(PYTHON) -m issra.datasheet_plots energy $(MODEL_RUNS) $(DATASHEET_RUNS)/read_energy/spec/read_energy/typ/post.log --out $(IMAGES)/read_energy_toggle.png
	$(PYTHON) -m issra.datasheet_plots access $(MODEL_RUNS) --out $(IMAGES)/read_access_distribution.png
	$(PYTHON) -m issra.workload $(MODEL_RUNS)/typ/spec/model/typ/model.json
