dervish-rx-hb noise figure in both gain ranges

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

vsup vdd 0 {vdd}
iiref vdd iref dc 100u
vhi hi 0 {vdd}

vsrc src 0 dc 0 ac 1
rsrc src in 50
xdut in out vdd 0 0 iref hi vdd lna_hb
rload out 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* 25 MHz steps, 8.0 GHz on the grid
noise v(out) vsrc lin 149 6.0e9 9.7e9 1
setplot noise1
write noise_hi.raw all
set appendwrite
setplot noise2
write noise_hi.raw all
unset appendwrite

alter vhi dc=0
noise v(out) vsrc lin 149 6.0e9 9.7e9 1
setplot noise3
write noise_lo.raw all
set appendwrite
setplot noise4
write noise_lo.raw all
unset appendwrite
.endc
.end
