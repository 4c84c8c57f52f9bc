* run at test
.lib /pdk/models/cornerMOSlv.lib mos_ff
.lib /pdk/models/cornerMOShv.lib mos_ff
.lib /pdk/models/cornerRES.lib res_bcs
.lib /pdk/models/cornerCAP.lib cap_bcs
.lib /pdk/models/cornerHBT.lib hbt_bcs
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.425
.end
