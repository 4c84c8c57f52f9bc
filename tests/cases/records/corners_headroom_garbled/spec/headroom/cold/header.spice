* cold
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.lib /pdk/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4 method=gear
.temp -40
.param vdd=1.425
