dervish-rx short runs for the behavioural model, both gain ranges and power-down

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

* Each range's sweep climbs in 2 dB steps, from -40 dBm in high gain and
* from -34 dBm in low gain. High gain starts lower because its 1 dB point
* lies near -31 dBm at ss_cold. A step lasts a whole number of tone periods
* and moves to its new level over its first 1 ns along a raised cosine, and
* the last 5 ns of each step are measured. The tone settles within 10 ns of
* a step, and the bias needs no new ramp.
.param pin_start=-34 pin_step=2 dwell=12n ramp=1n

* The sweeps integrate by the trapezoidal rule. Gear's damping of the tone
* at 10 ps steps changes with the level, as the steps shorten with the
* harmonics, and it read the low-gain P1dB 0.38 dB high at tt.
.option method=trap

* With EN low at cold most nodes hang between devices that are off, and the
* operating point failed as singular at -40 C on the extracted core. A
* 1 TOhm shunt on every node fixes it and adds under 2 nA to the EN-low
* supply current.
.option rshunt=1e12

vsup vdd 0 {vdd}
iiref vdd iref dc 100u
ehi hi 0 vdd 0 {high}
een en 0 vdd 0 {enable}

* 50 ohm source: vsrc for the small-signal runs, btone for the sweep
.param tone_on=0 steps=1 high=1 enable=1
.func stepno(t) {min(floor(t/dwell), steps - 1)}
.func blend(t) {min(1, (t - stepno(t)*dwell)/ramp)}
.func level(t) {pin_start + pin_step*(stepno(t) - 0.5 - 0.5*cos(pi*blend(t)))}
btone tone src v = tone_on*sqrt(8*50*1e-3*pow(10, level(time)/10))*sin(2*pi*4e9*time)
vsrc src 0 dc 0 ac 1
rsrc tone in 50
xdut in out vdd 0 0 iref hi en lna
rload out 0 50 noisy=0

* output drive for the output impedance
iout 0 out dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
set numdgt=10
set strict_errorhandling

set ranges = ( hi lo )
foreach step 1 2
  set range = $ranges[$step]
  if $step = 2
    alterparam high=0
    reset
  end

  * supply current and the small-signal response around 4 GHz
  op
  let idd = -i(vsup)
  let viref = v(iref)
  echo "idd_{$range}_a = $&idd"
  echo "viref_{$range}_v = $&viref"
  ac lin 81 2e9 6e9
  write ac_{$range}.raw frequency v(src) v(in) v(out) i(vsrc)
  alter vsrc ac=0
  alter iout ac=1
  ac lin 81 2e9 6e9
  write zout_{$range}.raw frequency v(out)
  alter iout ac=0
  alter vsrc ac=1

  * input-referred noise at 4 GHz
  noise v(out) vsrc lin 1 4e9 4e9
  write noise_{$range}.raw all
end

* amplitude sweeps, one transient per range from the operating point
* 12 steps in high gain (to -18 dBm) and 13 in low gain (to -10 dBm)
alterparam tone_on=1
alterparam high=1
alterparam pin_start=-40
alterparam steps=12
reset
tran 10p 144n
write sweep_hi.raw time v(tone) v(out)

alterparam high=0
alterparam pin_start=-34
alterparam steps=13
reset
tran 10p 156n
write sweep_lo.raw time v(tone) v(out)

* power-down, EN low
* The supply current comes from a transient, because a failed operating
* point silently becomes a transient one. On the schematic at ff_cold it
* does, and the current then settles within 5 ns, so the last 10 ns of 20
* are read.
alterparam tone_on=0
alterparam high=1
alterparam enable=0
reset
ac lin 1 4e9 4e9
write ac_off.raw frequency v(src) v(out)
tran 0.5n 20n
write idle_off.raw time i(vsup)
.endc
.end
