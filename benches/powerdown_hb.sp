dervish-rx-hb power-down: standby current, wake-up and the order of HI and EN

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

* EN rises at ten with HI already set (hstart = hend = 1 or 0). In the
* order run HI starts low and rises at thi, after EN. The tone is on in two
* bursts, one ending 310 ns after the later edge and one ending 1030 ns
* after it, and the last 10 ns of each burst are measured.
.param ramp=1u ten=1.5u thi=1.5u hstart=1 hend=1 pin_dbm=-40
.param tedge={max(ten, thi)}
.param amplitude={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply ramped from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* IREF from a supply of its own, so that its 100 uA is not counted
vref ref 0 pwl(0 0 {ramp} {vdd})
iiref ref iref pwl(0 0 {ramp} 100u)
riref ref iref 1meg

* EN and HI as CMOS levels with 1 ns edges through 1 kOhm
.func edge(t, t0) {min(max((t - t0)/1n, 0), 1)}
ben en_drive 0 v = v(vdd)*edge(time, ten)
ren en_drive en 1k
bhi hi_drive 0 v = v(vdd)*(hstart + (hend - hstart)*edge(time, thi))
rhi hi_drive hi 1k

* two tone bursts of 15 ns with 1 ns raised-cosine edges
* A burst holds 120 cycles of the 8 GHz tone, as the low band's 30 ns do
* at 4 GHz, so the run costs about the same. The tanks settle within the
* 5 ns ahead of each window, and both gains of a wake figure see the
* same burst.
.func burst(t, t0) {0.5 - 0.5*cos(pi*min(max((t - t0)/1n, 0), 1)) - (0.5 - 0.5*cos(pi*min(max((t - t0 - 14n)/1n, 0), 1)))}
btone src 0 v = amplitude*(burst(time, tedge + 295n) + burst(time, tedge + 1015n))*sin(2*pi*8e9*time)
rsrc src in 50
xdut in out vdd 0 0 iref hi en lna_hb
rload out 0 50

.save v(src) v(out) v(vdd) i(vsup)

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* HI at VDD, then at 0 V, before EN rises
tran 1n 2.531u 1.2u
write powerdown_hi.raw time v(src) v(out) v(vdd) i(vsup)

alterparam hstart=0
alterparam hend=0
reset
tran 1n 2.531u 1.2u
write powerdown_lo.raw time v(src) v(out) v(vdd) i(vsup)

* HI rises 500 ns after EN
alterparam hend=1
alterparam thi=2u
reset
tran 1n 3.031u 1.2u
write powerdown_order.raw time v(src) v(out) v(vdd) i(vsup)
.endc
.end
