CORNER ?= tt
MODE ?= hi
BAND ?= lb

# The layout, the datasheet and the linearity and ESD records serve the low
# band alone, so their mk files use CONFIG and RUNS. The targets below and the
# records of mk/records.mk follow BAND.
CONFIG := signoff/dervish_rx.toml
RUNS := build/signoff/dervish_rx.sim
VENV := .venv

# per band: configuration, run folders, Touchstone name and what the runs
# simulate first (the high band has no layout yet)
CONFIG_lb := $(CONFIG)
CONFIG_hb := signoff/dervish_rx_hb.toml
RUNS_lb := $(RUNS)
RUNS_hb := build/signoff/dervish_rx_hb.sim
S2P_lb := lna
S2P_hb := lna_hb
LAYOUT_lb := gds
LAYOUT_hb :=
BAND_CONFIG = $(CONFIG_$(BAND))
BAND_RUNS = $(RUNS_$(BAND))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

# HI follows VDD in high gain
HIGH_hi := 1
HIGH_lo := 0
HIGH = $(HIGH_$(MODE))

.DEFAULT_GOAL := test

# layout and record targets
include $(wildcard mk/*.mk)
.PHONY: setup test sparams nf p1db stability signoff tables check-mode check-band

check-mode:
	@test -n "$(HIGH)" || { echo "MODE must be hi or lo, not '$(MODE)'" >&2; exit 1; }

check-band:
	@test -n "$(BAND_CONFIG)" || { echo "BAND must be lb or hb, not '$(BAND)'" >&2; exit 1; }

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

test: setup
	python3 -m pytest

# signoff sim exits 1 when a row is missed, which happens while a circuit is
# being tuned, so its status is kept until the figures have been printed and
# then given back.
sparams: check-mode check-band setup $(LAYOUT_$(BAND))
	mkdir -p build
	status=0; signoff sim $(BAND_CONFIG) sparams --corner $(CORNER) --samples 0 || status=$$?; \
	cp $(BAND_RUNS).sparams/spec/sparams/$(CORNER)/lna_$(MODE).s2p build/$(S2P_$(BAND))_$(MODE)_$(CORNER).s2p; \
	python3 -m dervish.sparams $(BAND_RUNS).sparams/spec/sparams/$(CORNER) --mode $(MODE) --band $(BAND); \
	echo "wrote build/$(S2P_$(BAND))_$(MODE)_$(CORNER).s2p"; \
	exit $$status

nf: check-mode check-band setup $(LAYOUT_$(BAND))
	status=0; signoff sim $(BAND_CONFIG) noise --corner $(CORNER) --samples 0 || status=$$?; \
	if [ $(MODE) = lo ]; then \
	  grep -E '^(nf|share)_lo_' $(BAND_RUNS).noise/spec/noise/$(CORNER)/post.log; \
	else \
	  grep -E '^(nf_hi_|share_)' $(BAND_RUNS).noise/spec/noise/$(CORNER)/post.log | grep -v '^share_lo_'; \
	fi; \
	exit $$status

p1db: check-mode check-band setup $(LAYOUT_$(BAND))
	status=0; signoff sim $(BAND_CONFIG) p1db --corner $(CORNER) --samples 0 --at high=$(HIGH) \
	  --out $(BAND_RUNS).p1db_$(MODE) || status=$$?; \
	cat $(BAND_RUNS).p1db_$(MODE)/spec/p1db/$(CORNER)*/post.log; \
	exit $$status

stability: check-band setup $(LAYOUT_$(BAND))
	status=0; signoff sim $(BAND_CONFIG) sparams --corner $(CORNER) --samples 0 || status=$$?; \
	python3 -m dervish.sparams $(BAND_RUNS).sparams/spec/sparams/$(CORNER) --stability --band $(BAND); \
	exit $$status

signoff: check-band setup $(LAYOUT_$(BAND))
	signoff run $(BAND_CONFIG)

tables: setup
	python3 -m dervish.tables --corner $(CORNER)
