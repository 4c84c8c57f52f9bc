* lna_hb_core
.subckt lna_hb_core a b
.ends
