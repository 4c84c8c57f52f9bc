# The low band's four corners and the fifth, ss_hot_bcs, after them
include = "signoff/dervish_rx.limits.toml"

[[corner]]
name = "ss_hot_bcs"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 1.425
temp = 85
