# Recorded runs outside CI

RECORDS := build/records
CROSSINGS := ff_hot_low,ff_hot_high,ss_cold_bcs,ff_hot_wcs,ss_hot_bcs,tt_low,tt_high
MC_SAMPLES := 100
LVDD := 0,0.3n,1n
LVSS := 0,0.1n,0.2n,0.3n,0.4n,0.5n
LVSS_RF := 0,0.05n,0.1n,0.15n,0.2n,0.3n,0.4n,0.5n
PACKAGE_CORNERS := tt ss_cold ss_hot ff_cold

CORNERS_SIM := signoff sim records/crossings.toml sparams noise function powerdown --corner $(CROSSINGS) \
  --samples 0 -j 2 --out $(RECORDS)/corners
MC_SIM := signoff sim $(CONFIG) sparams --corner tt --samples $(MC_SAMPLES) -j 2 --out $(RECORDS)/mc
package_sim = signoff sim $(CONFIG) package --corner $(1) --samples 0 --at lvdd=$(LVDD) \
  --at lvss=$(LVSS) --at lvss_rf=$(LVSS_RF) -j 4 --out $(RECORDS)/package_$(1)

# signoff sim exits 1 when a row is missed, which a record must still show, so
# its status is handed to the generator. The generator fails the target when
# a run left no value. The circuit's state is taken ahead of the runs because
# the circuit can change while they run.
# $(4), where given, names the run folder and the record in place of $(1).
define record
	mkdir -p $(RECORDS)
	before="$$(python3 -m dervish.records state)"; start=$$SECONDS; status=0; \
	$(2) 2>&1 | tee $(RECORDS)/$(or $(4),$(1)).log || status=$$?; \
	python3 -m dervish.records $(1) $(RECORDS)/$(or $(4),$(1)) --command "$(strip $(2))" \
	  --status $$status --seconds $$((SECONDS - start)) --before "$$before" \
	  --output doc/records/$(or $(4),$(1)).rst $(3)
endef
# The drawn core is simulated wherever the configuration lists its layout, so
# the GDS is remade first when its script is newer.
.PHONY: corners mc package $(addprefix package-,$(PACKAGE_CORNERS))

corners: setup $(CORE_NETLIST)
	$(call record,corners,$(CORNERS_SIM),--config records/crossings.toml --corners $(CROSSINGS))

mc: setup $(CORE_NETLIST)
	$(call record,mc,$(MC_SIM),--samples $(MC_SAMPLES))

# one record per corner, doc/records/package_CORNER.rst
package: $(addprefix package-,$(PACKAGE_CORNERS))

$(addprefix package-,$(PACKAGE_CORNERS)): package-%: setup $(CORE_NETLIST)
	$(call record,package,$(call package_sim,$*),--corner $* --lvdd $(LVDD) --lvss $(LVSS) --lvss-rf $(LVSS_RF),package_$*)
