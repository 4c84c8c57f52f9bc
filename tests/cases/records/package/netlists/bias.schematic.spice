* bias
.subckt bias a b
.ends
