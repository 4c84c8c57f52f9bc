# Intermodulation records outside CI

TWOTONE_DIR := build/twotone
TWOTONE_RUNS := $(TWOTONE_DIR)/tt
TWOTONE_SIM := signoff sim records/twotone.toml twotone --corner tt --samples 0 --at high=1,0 \
  -j 2 --out $(TWOTONE_RUNS)

.PHONY: twotone-tt

# Transistor two-tone runs at tt, both ranges in one signoff sim. Its exit
# status is handed to the generator, which writes the record either way and
# then fails the target when a run or a range gave no intercept.
twotone-tt: setup $(CORE_NETLIST)
	mkdir -p $(TWOTONE_DIR)
	before="$$(python3 -m dervish.twotone --state)"; start=$$SECONDS; status=0; \
	$(TWOTONE_SIM) 2>&1 | tee $(TWOTONE_DIR)/tt.log || status=$$?; \
	python3 -m dervish.twotone $(TWOTONE_RUNS)/spec/twotone/tt_* --record doc/records/twotone_tt.rst \
	  --command "$(strip $(TWOTONE_SIM))" --status $$status --seconds $$((SECONDS - start)) \
	  --before "$$before"

# Model curves and intercepts at every corner. The model bench fits the model
# at each corner on the extracted core, then the fitted model is swept and
# driven with two tones, which takes seconds a corner. The transistors' own
# two-tone runs at tt come from twotone-tt, made first in a clean clone.
LINEARITY := build/linearity
# every corner of the configuration, expanded in the recipe after setup
LINEARITY_CORNERS = $(or $(shell python3 -m dervish.corners $(CONFIG)),\
  $(error python3 -m dervish.corners $(CONFIG) printed no corners))
LINEARITY_FIT = signoff sim $(CONFIG) model --corner $(LINEARITY_CORNERS) --samples 0 -j 2 \
  --out $(LINEARITY)/fit

.PHONY: linearity linearity-twotone

linearity: setup $(CORE_NETLIST) linearity-twotone
	rm -rf $(LINEARITY)
	mkdir -p $(LINEARITY)
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; status=0; \
	$(LINEARITY_FIT) 2>&1 | tee $(LINEARITY)/fit.log || status=$$?; \
	python3 -m dervish.linearity --fit $(LINEARITY)/fit --out $(LINEARITY)/model \
	  --corners $(LINEARITY_CORNERS) --transistors $(TWOTONE_RUNS)/spec/twotone/tt_* \
	  --record doc/records/linearity.rst --command "$(strip $(LINEARITY_FIT))" \
	  --command "python3 -m dervish.linearity --fit $(LINEARITY)/fit --out $(LINEARITY)/model" \
	  --status $$status --seconds $$((SECONDS - start)) --before "$$before"

linearity-twotone:
	if [ ! -d $(TWOTONE_RUNS)/spec/twotone ]; then $(MAKE) twotone-tt; fi
