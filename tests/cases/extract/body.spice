* core_body: a small cell without its ESD pair, a test input of the core extraction
.subckt core_body pad vdd vss lg
X0 pad lg vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 lg pad 1e-15
Cw1 lg vdd 1e-15
Cw2 lg vss 2e-15
Cw3 pad vdd 1e-14
Cw4 pad vss 5e-15
Cw5 vdd vss 1e-13
Cw6 pad net_3_4 7e-16
Rfloat0 net_3_4 0 1e15
.ends core_body
