3 dB matched T pad, noise and S-parameter benches
* The pad is exactly loss 2 between 50 ohm terminations. The noise bench
* drives it from vsrc through the 50 ohm source resistor into a noiseless
* load, and the sp bench places it between two 50 ohm ports.

.subckt pad a b
ra a mid 8.5786
rshunt mid 0 141.42
rb mid b 8.5786
.ends

* noise bench
vsrc src 0 dc 0 ac 1
rsource src in 50
xpad in out pad
rload out 0 50 noisy=0

* sp bench
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
xpadsp p1 p2 pad

.temp 16.85

.control
set num_threads=1
set filetype=ascii
noise v(out) vsrc lin 21 3e9 5e9 1
setplot noise1
write noise_hi.raw all
set appendwrite
setplot noise2
write noise_hi.raw all
unset appendwrite
sp lin 40 0.5e9 20e9
write sp_hi.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
