# Three corners in an order of their own, and no rows

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_cold"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.575
temp = -40

[[corner]]
name = "ss_hot_bcs"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 1.425
temp = 85

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
