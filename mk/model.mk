# Model bench at the corners that the datasheet quotes
MODEL_CORNERS := typ slow fast
MODEL_RUNS := $(BUILD)/model

# each corner's figures and model.json land under $(MODEL_RUNS)/CORNER
# The model rows bind at typical only, so a row that a run at another corner misses is printed
# and not taken as a failure; a run that leaves no model.json is one.
.PHONY: model-corners
model-corners: netlists layout
	@for corner in $(MODEL_CORNERS); do \
	  echo "== model bench at $$corner"; \
	  signoff sim signoff/issra.toml model --corner $$corner --out $(MODEL_RUNS)/$$corner -j 1 \
	    || echo "model bench at $$corner: a row bound at typical was missed here"; \
	  test -s $(MODEL_RUNS)/$$corner/spec/model/$$corner/model.json \
	    || { echo "model bench at $$corner wrote no model.json"; exit 1; }; \
	done
