# The datasheet's plots, doc/datasheet/*.png, from runs under build/datasheet

DATASHEET := build/datasheet
DATASHEET_CONFIG := $(DATASHEET)/datasheet.toml

# Every corner of the configuration, in its order. These are expanded in the
# recipe only, after setup has built the venv, and an empty list stops make.
DATASHEET_CORNERS = $(or $(shell python3 -m dervish.corners $(CONFIG)),\
  $(error python3 -m dervish.corners $(CONFIG) printed no corners))
DATASHEET_SIM = signoff sim $(CONFIG) sparams noise --corner $(DATASHEET_CORNERS) --samples 0 \
  -j 2 --out $(DATASHEET)/corners
DATASHEET_LM_SIM := signoff sim $(DATASHEET_CONFIG) datasheet_lm --corner tt --samples 0 \
  --out $(DATASHEET)/lm

# The Lm deck is no row's bench, so it runs through a configuration of its own
# that includes the project's and adds that deck alone.
define datasheet_config
include = "$(CONFIG)"

[[bench]]
name = "datasheet_lm"
deck = "benches/datasheet_lm.sp"
endef
export datasheet_config

# signoff sim exits 1 when a row is missed, which the plots must still show,
# so its status is printed and not acted on. The generator reads every file it
# plots and fails the target when a run left one out. The circuit's state is
# taken ahead of the runs because the circuit can change while they run.
#
# The mk files are read in any order, so the prerequisites name targets, not
# variables of the other files.
.PHONY: datasheet datasheet-mc datasheet-linearity

datasheet: setup gds datasheet-mc datasheet-linearity
	rm -rf $(DATASHEET)/corners $(DATASHEET)/lm
	mkdir -p $(DATASHEET) doc/datasheet
	printf '%s\n' "$$datasheet_config" > $(DATASHEET_CONFIG)
	before="$$(python3 -m dervish.datasheet state)"; \
	status=0; $(DATASHEET_SIM) > $(DATASHEET)/corners.log 2>&1 || status=$$?; \
	echo "$(strip $(DATASHEET_SIM)): status $$status, log in $(DATASHEET)/corners.log"; \
	status=0; $(DATASHEET_LM_SIM) > $(DATASHEET)/lm.log 2>&1 || status=$$?; \
	echo "$(strip $(DATASHEET_LM_SIM)): status $$status, log in $(DATASHEET)/lm.log"; \
	python3 -m dervish.datasheet --runs corners=$(DATASHEET)/corners --runs lm=$(DATASHEET)/lm \
	  --runs mc=$(RECORDS)/mc --runs linearity=build/linearity --config $(CONFIG) \
	  --samples $(MC_SAMPLES) --output doc/datasheet --before "$$before" \
	  --command "$(strip $(DATASHEET_SIM)); $(strip $(DATASHEET_LM_SIM)); $(strip $(MC_SIM))"

# The histogram of the gain step reads make mc's runs, which a clean clone
# makes first. Runs that are there are used as they are: the generator
# refuses them when a seed is missing or their run without mismatch is not
# this circuit's.
datasheet-mc:
	if [ ! -d $(RECORDS)/mc/spec ]; then $(MAKE) mc BAND=lb; fi

# The gain against input power reads make linearity's runs, made first in a
# clean clone.
datasheet-linearity:
	if [ ! -d build/linearity/model ]; then $(MAKE) linearity; fi
