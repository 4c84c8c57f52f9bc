* core: the same cell with its ESD pair, a test input of the core extraction
.subckt core pad vdd vss lg
X0 pad lg vss vss sg13_lv_nmos w=1u l=0.13u
X1 vdd vss vss vss sg13_hv_nmos w=168u l=0.36u
Cw0 lg pad 0.8f
Cw1 lg vdd 1.5f
Cw2 lg vss 2.05f
Cw3 pad vdd 25f
Cw4 pad vss 5e-15
Cw5 pad vss 3e-15
Cw6 vdd vss
+ 2.6e-13
Cw7 pad net_9_9 9e-16
Cw8 vdd untied_substrate 4e-15
Rfloat0 net_9_9 0 1e15
Rsubstrate untied_substrate 0 1m
.ends core
