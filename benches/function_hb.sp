dervish-rx-hb power-up and 8 GHz tone gain, high gain

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

.param ramp=1u pin_dbm=-40
.param amplitude={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply and reference, both ramped from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 100u)
riref vdd iref 1meg

* tone from 20 ns after the ramp
* The tone runs 160 cycles, as the low band's 4 GHz tone does in 40 ns, so
* the run costs about the same. The supply still settles for 40 ns before
* the window at the end.
vsrc src 0 dc 0 sin(0 {amplitude} 8g {ramp+20n})
rsrc src in 50
xdut in out vdd 0 0 iref vdd vdd lna_hb
rload out 0 50

.save v(src) v(out) v(vdd) i(vsup)

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* tstep stays at 1 ns because ngspice caps every step at tstep, and 2 ps
* over the 1 us ramp takes ten minutes. Once the tone starts, it alone
* sets the step.
tran 1n 1.04u 1u
write function.raw time v(src) v(out) v(vdd) i(vsup)
.endc
.end
