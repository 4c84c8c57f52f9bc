dervish-rx-hb input 1 dB compression, low gain, tone at 8 GHz unless freq is set

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

.param ramp=1u pin_dbm=-34 high=0 freq=8g
.param amplitude={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply and reference, both ramped from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 100u)
riref vdd iref 1meg

* HI follows the supply in high gain and sits at ground in low gain
ehi hi 0 vdd 0 {high}

* tone from 20 ns after the ramp
* Starting the 8 GHz tone late keeps the 160 cycles of the low band's
* 4 GHz tone, and so each run's cost, with the same 40 ns of settling.
vsrc src 0 dc 0 sin(0 {amplitude} {freq} {ramp+20n})
rsrc src in 50
xdut in out vdd 0 0 iref hi vdd lna_hb
rload out 0 50

.save v(src) v(out)

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* one transient per available input power, last 10 ns kept
setplot const
let point = 1
foreach power -40 -37 -34 -31 -28 -25 -22 -20 -18 -16 -14 -12
  set index = "$&point"
  alterparam pin_dbm=$power
  reset
  tran 1n 1.04u 1.03u
  write p1db_{$index}.raw time v(src) v(out)
  setplot const
  let point = point + 1
end
.endc
.end
