Series resistor chain for the noise shares
* Every resistor is in series between the source and the noiseless load, so
* each one's share of the output noise is its resistance over the 100 ohm
* total: rsource 50, xdut.xlg 10, xdut.xcore.xin 20 (15 + 5 one level deeper),
* xdut.xcore.xout 10 and xdut.rtail 10 percent.

.subckt deep a b
rdeep a b 5
.ends

.subckt stage_in a b
rfirst a mid 15
xdeep mid b deep
.ends

.subckt stage_out a b
rout a b 10
.ends

.subckt core a b
xin a mid stage_in
xout mid b stage_out
.ends

.subckt coil a b
lcoil a mid 1p
rcoil mid b 10
.ends

.subckt lna in out
xlg in gate coil
xcore gate tail core
rtail tail out 10
.ends

vsrc src 0 dc 0 ac 1
rsource src in 50
xdut in out lna
rload out 0 50 noisy=0

.temp 27

.control
set num_threads=1
set filetype=ascii
noise v(out) vsrc lin 21 3e9 5e9 1
setplot noise1
write noise_hi.raw all
set appendwrite
setplot noise2
write noise_hi.raw all
.endc
.end
