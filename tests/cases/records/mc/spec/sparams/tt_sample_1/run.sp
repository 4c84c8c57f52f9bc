* run at test
.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch
.lib /pdk/models/cornerRES.lib res_typ_mismatch
.lib /pdk/models/cornerCAP.lib cap_typ_mismatch
.lib /pdk/models/cornerHBT.lib hbt_typ_mismatch
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.5
.include cells.spice
.end
