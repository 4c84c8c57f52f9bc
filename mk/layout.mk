# drawn core

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# KLayout's Python module comes from the project's own environment
LAYOUT_PYTHON := $(CURDIR)/$(VENV)/bin/python3
CORE_GDS := build/gds/lna_core.gds
CORE_NETLIST := build/extracted/lna_core.spice

.PHONY: gds layout-png drc-core lvs-core

gds: $(CORE_GDS) $(CORE_NETLIST)

# The kit's PCell library writes and deletes a fixed file under /tmp when
# it is imported, so two drawings at once (the faults build theirs side by
# side) take turns on a lock there.
$(CORE_GDS): layout/lna_core.py $(VENV)/installed
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) flock /tmp/dervish-rx-pycell.lock $(LAYOUT_PYTHON) layout/lna_core.py $@

# The netlist that both configurations simulate. Magic can't extract the kit's
# ESD cells, so it extracts the body that the script writes beside the core,
# and the cells are added on their nets with their own metal's capacitance.
$(CORE_NETLIST): $(CORE_GDS) layout/extract_core.py $(wildcard circuits/*.sp) signoff/lna_core.toml
	$(LAYOUT_PYTHON) layout/extract_core.py $@

layout-png: $(CORE_GDS) layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $(CORE_GDS) doc/lna_core_layout.png 1000

drc-core: $(CORE_GDS)
	$(LAYOUT_PYTHON) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$(CORE_GDS) --topcell=lna_core \
	  --run_dir=build/drc/lna_core --mp=1 --no_density

# stands in for the lvs check of signoff/lna_core.toml, which is pending
lvs-core: $(CORE_GDS) layout/lvs_core.py
	$(LAYOUT_PYTHON) layout/lvs_core.py
