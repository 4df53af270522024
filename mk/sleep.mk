# sleep bench probe lists
SLEEP_PROBES := $(BUILD)/stimulus/sleep_probes.sp

stimulus: $(SLEEP_PROBES)

$(SLEEP_PROBES): issra/sleep_probes.py issra/stimulus.py
	$(PYTHON) -m issra.sleep_probes --out $@
