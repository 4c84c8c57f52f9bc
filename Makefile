CORNER ?= tt
MODE ?= hi

CONFIG := signoff/dervish_rx.toml
RUNS := build/signoff/dervish_rx.sim
VENV := .venv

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
.PHONY: setup test sparams nf p1db stability signoff tables check-mode

check-mode:
	@test -n "$(HIGH)" || { echo "MODE must be hi or lo, not '$(MODE)'" >&2; exit 1; }

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

test: setup
	python3 -m pytest

sparams: check-mode setup gds
	mkdir -p build
	signoff sim $(CONFIG) sparams --corner $(CORNER) --samples 0
	cp $(RUNS).sparams/spec/sparams/$(CORNER)/lna_$(MODE).s2p build/lna_$(MODE)_$(CORNER).s2p
	python3 -m dervish.sparams $(RUNS).sparams/spec/sparams/$(CORNER) --mode $(MODE)
	@echo "wrote build/lna_$(MODE)_$(CORNER).s2p"

nf: check-mode setup gds
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0
	@if [ $(MODE) = lo ]; then \
	  grep -E '^(nf|share)_lo_' $(RUNS).noise/spec/noise/$(CORNER)/post.log; \
	else \
	  grep -E '^(nf_hi_|share_)' $(RUNS).noise/spec/noise/$(CORNER)/post.log | grep -v '^share_lo_'; \
	fi

p1db: check-mode setup gds
	signoff sim $(CONFIG) p1db --corner $(CORNER) --samples 0 --at high=$(HIGH) --out $(RUNS).p1db_$(MODE)
	cat $(RUNS).p1db_$(MODE)/spec/p1db/$(CORNER)*/post.log

stability: setup gds
	signoff sim $(CONFIG) sparams --corner $(CORNER) --samples 0
	python3 -m dervish.sparams $(RUNS).sparams/spec/sparams/$(CORNER) --stability

signoff: setup gds
	signoff run $(CONFIG)

tables: setup
	python3 -m dervish.tables --corner $(CORNER)
