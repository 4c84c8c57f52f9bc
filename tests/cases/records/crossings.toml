kind = "models"

[[corner]]
name = "hot"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.425
temp = 85

[[corner]]
name = "cold"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.425
temp = -40

[[spec]]
name = "s21_hi"
figure = "sparams.s21_hi_min_db"
min = 11

[[spec]]
name = "gain_step"
figure = "sparams.gain_step_db"
min = 9
max = 15

[[spec]]
name = "s11_hi"
figure = "sparams.s11_hi_max_db"
max = -8

[[spec]]
name = "s11_lo"
figure = "sparams.s11_lo_max_db"
max = -8

[[spec]]
name = "mu_hi"
figure = "sparams.mu_hi_min"
min = 1

[[spec]]
name = "mu_lo"
figure = "sparams.mu_lo_min"
min = 1

[[spec]]
name = "nf_hi"
figure = "noise.nf_hi_max_db"
max = 4.5

[[spec]]
name = "nf_4g"
figure = "noise.nf_hi_4g_db"
max = 3.0
stretch = true

[[spec]]
name = "function"
figure = "function.gain_hi_db"
min = 11

[[spec]]
name = "power"
figure = "function.power_hi_mw"
max = 26
corners = ["tt"]

[[spec]]
name = "package_s11_hi"
figure = "package.s11_hi_max_db"
max = -7

[[spec]]
name = "s22_hi"
figure = "sparams.s22_hi_max_db"
max = -10

[[spec]]
name = "standby"
figure = "powerdown.idd_standby_ua"
max = 25

[[spec]]
name = "headroom_vce_hi"
figure = "headroom.vce_min_hi_v"
min = 0.4
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "headroom_vce_lo"
figure = "headroom.vce_min_lo_v"
min = 0.4
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "headroom_mos_hi"
figure = "headroom.mos_margin_min_hi_v"
min = 0.1
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "headroom_mos_lo"
figure = "headroom.mos_margin_min_lo_v"
min = 0.1
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "stress_off"
figure = "headroom.lv_stress_max_off_v"
max = 1.2
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "stress_hi"
figure = "headroom.lv_stress_max_p1db_hi_v"
max = 1.2
corners = ["ss_cold", "ff_cold"]

[[spec]]
name = "stress_lo"
figure = "headroom.lv_stress_max_p1db_lo_v"
max = 1.2
corners = ["ss_cold", "ff_cold"]
