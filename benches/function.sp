dervish-rx power-up and 4 GHz tone gain, high gain

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

.param ramp=1u pin_dbm=-40
.param amplitude={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply and reference, both ramped from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 100u)
riref vdd iref 1meg

* tone from the end of the ramp
vsrc src 0 dc 0 sin(0 {amplitude} 4g {ramp})
rsrc src in 50
xdut in out vdd 0 0 iref vdd vdd lna
rload out 0 50

.save v(src) v(out) v(vdd) i(vsup)

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* tstep stays at 1 ns because ngspice caps every step at tstep, and 2 ps
* over the 1 us ramp takes ten minutes. The tone alone holds the step
* near 7 ps in the kept window.
tran 1n 1.04u 1u
write function.raw time v(src) v(out) v(vdd) i(vsup)
.endc
.end
