dervish-rx two-tone intermodulation at 4 GHz, one gain range

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

* Tones at 3.9 and 4.1 GHz repeat together every 10 ns, and so do the IM3
* products at 3.7 and 4.3 GHz. Each range starts 22 dB below its own input
* P1dB and climbs in 3 dB steps. Starting 16 dB below is not low enough,
* because higher-order terms then lift the IM3 slope to 3.2 and pull the
* intercept down by about 0.6 dB.
.param high=1 level=1
.param pin_dbm={(high > 0.5 ? -50 : -38) + 3*(level - 1)}
.param amplitude={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}
.csparam high={high}

* supply and reference at their DC values
vsup vdd 0 {vdd}
iiref vdd iref dc 100u
riref vdd iref 1meg

* HI follows the supply in high gain and sits at ground in low gain
ehi hi 0 vdd 0 {high}

* two tones of equal available power behind 50 ohm
vlow src mid dc 0 sin(0 {amplitude} 3.9g)
vhigh mid 0 dc 0 sin(0 {amplitude} 4.1g)
rsrc src in 50
xdut in out vdd 0 0 iref hi vdd lna
rload out 0 50

.save v(src) v(out)

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

if high > 0.5
  set range = hi
else
  set range = lo
end

* The transient starts from the operating point with the tones already on.
* Steps are held at 2.5 ps, below what the tolerances would choose, so that
* the time grid does not follow the beat envelope. A grid that does puts
* spurious products of 3e-5 of the tones on the IM3 bins. In low gain the
* gain creeps by 0.03 dB after the tones start, halving every 10 ns, so the
* first 15 ns are left to settle and the last two 10 ns windows are kept to
* show it. Saving starts 1 ns early because ngspice saves from
* its first step past tstart, not from tstart itself.
foreach level 1 2 3
  alterparam level=$level
  reset
  tran 2.5p 35n 14n
  write twotone_{$range}_{$level}.raw time v(src) v(out)
end
.endc
.end
