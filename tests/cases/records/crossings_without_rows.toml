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
