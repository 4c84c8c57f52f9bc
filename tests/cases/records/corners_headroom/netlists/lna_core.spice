* lna_core, extracted by Magic
.subckt lna_core a b
.ends
