# Recorded runs outside CI

RECORDS := build/records
MC_SAMPLES := 100
LVDD := 0,0.3n,1n
LVSS := 0,0.1n,0.2n,0.3n,0.4n,0.5n
LVSS_RF := 0,0.05n,0.1n,0.15n,0.2n,0.3n,0.4n,0.5n
PACKAGE_JOBS ?= 4

# Corner lists come from the configurations. They are expanded only where a
# target uses them, because the project's Python may not be set up yet when
# make reads this file.
comma := ,
corner_names = $(or $(shell python3 -m dervish.corners $(1) --separator '$(2)'),\
  $(error cannot list the corners of $(1)))
CROSSINGS = $(call corner_names,records/crossing_corners.toml,$(comma))
PACKAGE_CORNERS = $(call corner_names,$(BAND_CONFIG), )
HEADROOM_CROSSINGS := ff_cold_wcs

# per band: crossings, run folders, records and the netlist that the runs
# simulate first (the low band's records keep the paths they had alone)
CROSSINGS_CONFIG_lb := records/crossings.toml
CROSSINGS_CONFIG_hb := records/crossings_hb.toml
RECORD_RUNS_lb := $(RECORDS)
RECORD_RUNS_hb := $(RECORDS)/hb
RECORD_DOCS_lb := doc/records
RECORD_DOCS_hb := doc/records/hb
RECORD_NETLIST_lb = $(CORE_NETLIST)
RECORD_NETLIST_hb =
RECORD_RUNS = $(RECORD_RUNS_$(BAND))
RECORD_DOCS = $(RECORD_DOCS_$(BAND))

CORNERS_SIM = signoff sim $(CROSSINGS_CONFIG_$(BAND)) sparams noise function powerdown \
  --corner $(CROSSINGS) --samples 0 -j 2 --out $(RECORD_RUNS)/corners
HEADROOM_SIM = signoff sim $(CROSSINGS_CONFIG_$(BAND)) headroom --corner $(HEADROOM_CROSSINGS) \
  --samples 0 -j 2 --out $(RECORD_RUNS)/corners_headroom
mc_sim = signoff sim $(CONFIG_$(1)) sparams --corner tt --samples $(MC_SAMPLES) -j 2 \
  --out $(RECORD_RUNS_$(1))/mc
# the datasheet's histogram reads the low band's
MC_SIM := $(call mc_sim,lb)
package_sim = signoff sim $(BAND_CONFIG) package --corner $(1) --samples 0 --at lvdd=$(LVDD) \
  --at lvss=$(LVSS) --at lvss_rf=$(LVSS_RF) -j $(PACKAGE_JOBS) --out $(RECORD_RUNS)/package_$(1)

# signoff sim exits 1 when a row is missed, which a record must still show, so
# its status is handed to the generator. The generator fails the target when
# a run left no value. The circuit's state is taken ahead of the runs because
# the circuit can change while they run.
# $(4), where given, names the run folder and the record in place of $(1).
define record
	mkdir -p $(RECORD_RUNS)
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; status=0; \
	$(2) 2>&1 | tee $(RECORD_RUNS)/$(or $(4),$(1)).log || status=$$?; \
	python3 -m dervish.records $(1) $(RECORD_RUNS)/$(or $(4),$(1)) --command "$(strip $(2))" \
	  --status $$status --seconds $$((SECONDS - start)) --before "$$before" \
	  --output $(RECORD_DOCS)/$(or $(4),$(1)).rst --band $(BAND) $(3)
endef
# The drawn core is simulated wherever the configuration lists its layout, so
# the GDS is remade first when its script is newer.
.PHONY: corners mc package

# The headroom bench runs at its own crossings in a run of its own, ahead of
# the others, and each run's status goes to the generator as above.
corners: check-band setup $(RECORD_NETLIST_$(BAND))
	mkdir -p $(RECORD_RUNS)
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; headroom=0; status=0; \
	$(HEADROOM_SIM) 2>&1 | tee $(RECORD_RUNS)/corners_headroom.log || headroom=$$?; \
	$(CORNERS_SIM) 2>&1 | tee $(RECORD_RUNS)/corners.log || status=$$?; \
	python3 -m dervish.records corners $(RECORD_RUNS)/corners --command "$(strip $(CORNERS_SIM))" \
	  --status $$status --headroom $(HEADROOM_CROSSINGS) \
	  --headroom-runs $(RECORD_RUNS)/corners_headroom --headroom-command "$(strip $(HEADROOM_SIM))" \
	  --headroom-status $$headroom --seconds $$((SECONDS - start)) --before "$$before" \
	  --output $(RECORD_DOCS)/corners.rst --band $(BAND) --config $(CROSSINGS_CONFIG_$(BAND)) \
	  --corners $(CROSSINGS)

mc: check-band setup $(RECORD_NETLIST_$(BAND))
	$(call record,mc,$(call mc_sim,$(BAND)),--config $(BAND_CONFIG) --samples $(MC_SAMPLES))

# one record per corner of the band's configuration, package_CORNER.rst beside
# the band's other records
.SECONDEXPANSION:
package: $$(addprefix package-,$$(PACKAGE_CORNERS))

package-%: check-band setup $(RECORD_NETLIST_$(BAND))
	$(call record,package,$(call package_sim,$*),--config $(BAND_CONFIG) --corner $* --lvdd $(LVDD) \
	  --lvss $(LVSS) --lvss-rf $(LVSS_RF),package_$*)

# Transistor P1dB sweeps at each corner and tone, one record each. The high
# band's deck takes the tone as a parameter. The low band's has its 4 GHz
# tone written in, and its records come from make p1db.
P1DB_CORNERS := ff_cold,ss_cold
P1DB_FREQS := 8e9,6e9
P1DB_CONFIG_hb := records/p1db_hb.toml
P1DB_SIM = signoff sim $(P1DB_CONFIG_$(BAND)) p1db_tone --corner $(P1DB_CORNERS) --samples 0 \
  --at freq=$(P1DB_FREQS) --at high=$(HIGH) -j 2 --out $(RECORD_RUNS)/p1db_$(MODE)

.PHONY: p1db-records

p1db-records: check-band check-mode setup
	@test -n "$(P1DB_CONFIG_$(BAND))" || \
	  { echo "make p1db-records serves the high band; the low band's tone is fixed, so use make p1db" >&2; exit 1; }
	mkdir -p $(RECORD_RUNS)
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; status=0; \
	$(P1DB_SIM) 2>&1 | tee $(RECORD_RUNS)/p1db_$(MODE).log || status=$$?; \
	python3 -m dervish.records p1db $(RECORD_RUNS)/p1db_$(MODE) --config $(P1DB_CONFIG_$(BAND)) \
	  --bench p1db_tone --corners $(P1DB_CORNERS) --freqs $(P1DB_FREQS) --mode $(MODE) \
	  --band $(BAND) --records $(RECORD_DOCS) --command "$(strip $(P1DB_SIM))" --status $$status \
	  --seconds $$((SECONDS - start)) --before "$$before"

# S21 at the WLAN channels for both bands in one record, whatever BAND says:
# the low band on its drawn core as make sparams runs it, the high band on
# its schematic. Each run's status goes to the generator as above.
OUT_OF_BAND := $(RECORDS)/out_of_band
OUT_OF_BAND_CORNERS = $(call corner_names,$(CONFIG_lb),$(comma))
out_of_band_sim = signoff sim $(CONFIG_$(1)) sparams --corner $(OUT_OF_BAND_CORNERS) --samples 0 \
  -j 2 --out $(OUT_OF_BAND)/$(1)

.PHONY: out-of-band

out-of-band: setup $(LAYOUT_lb) $(LAYOUT_hb)
	mkdir -p $(OUT_OF_BAND)
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; lb=0; hb=0; \
	$(call out_of_band_sim,lb) 2>&1 | tee $(OUT_OF_BAND)/lb.log || lb=$$?; \
	$(call out_of_band_sim,hb) 2>&1 | tee $(OUT_OF_BAND)/hb.log || hb=$$?; \
	python3 -m dervish.records out-of-band --corners $(OUT_OF_BAND_CORNERS) \
	  --runs lb=$(OUT_OF_BAND)/lb --config lb=$(CONFIG_lb) --status lb=$$lb \
	  --command "lb=$(strip $(call out_of_band_sim,lb))" \
	  --runs hb=$(OUT_OF_BAND)/hb --config hb=$(CONFIG_hb) --status hb=$$hb \
	  --command "hb=$(strip $(call out_of_band_sim,hb))" \
	  --seconds $$((SECONDS - start)) --before "$$before" --output doc/records/out_of_band.rst
