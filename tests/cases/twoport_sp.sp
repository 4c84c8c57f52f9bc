Two-port of known unequal forward and reverse transmission
* Both nodes are terminated in 50 ohm and coupled by a forward VCCS of
* 20 mS and a reverse one of 2 mS. With y21 = -1 and y12 = -0.1 normalized
* to 50 ohm, S21 = 2/3.9, S12 = 0.2/3.9 and S11 = S22 = 0.1/3.9, all real.

.subckt twoport a b
ra a 0 50
rb b 0 50
gforward 0 b a 0 20m
greverse 0 a b 0 2m
.ends

vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
xnet p1 p2 twoport

.control
set num_threads=1
set filetype=ascii
sp lin 21 3e9 5e9
write sp_hi.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
