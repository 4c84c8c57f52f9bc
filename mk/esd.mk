# Human-body-model record

ESD_RUNS := build/records/esd
ESD_PINS := 1,2,3,4,5,6,7
ESD_SIM := signoff sim records/esd.toml hbm --corner tt --samples 0 --at pin=$(ESD_PINS) \
  --at vhbm=2000,-2000 -j 2 --out $(ESD_RUNS)

.PHONY: esd

# The core is simulated from its layout, and the bench probes the extracted
# netlist's net names (xin_q1c, xbuf_e7). The generator fails the target when
# a run left no peaks or the core it simulated has no ESD cells, after
# writing the record either way.
esd: setup gds
	mkdir -p $(dir $(ESD_RUNS))
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; status=0; \
	$(ESD_SIM) 2>&1 | tee $(ESD_RUNS).log || status=$$?; \
	python3 -m dervish.esd --record $(ESD_RUNS) --output doc/records/esd.rst \
	  --command "$(strip $(ESD_SIM))" --status $$status --seconds $$((SECONDS - start)) \
	  --before "$$before"
