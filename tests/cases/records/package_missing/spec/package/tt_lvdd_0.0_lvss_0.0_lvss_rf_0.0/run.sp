* run at test
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.5
.param lvdd=0.0
.param lvss=0.0
.param lvss_rf=0.0
.include cells.spice
.end
