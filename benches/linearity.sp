dervish-rx gain against input power at 4 GHz, both gain ranges, for the model

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

* -40 to 0 dBm in 1 dB steps of 12 ns, each reached along a 1 ns raised
* cosine and measured over its last 5 ns, as in the model bench. Meant for the fitted model, whose runs take
* seconds; on the transistors one range takes about ten minutes.
.param pin_start=-40 pin_step=1 dwell=12n ramp=1n steps=41 high=1
.option method=trap

vsup vdd 0 {vdd}
iiref vdd iref dc 100u
ehi hi 0 vdd 0 {high}

.func stepno(t) {min(floor(t/dwell), steps - 1)}
.func blend(t) {min(1, (t - stepno(t)*dwell)/ramp)}
.func level(t) {pin_start + pin_step*(stepno(t) - 0.5 - 0.5*cos(pi*blend(t)))}
btone tone 0 v = sqrt(8*50*1e-3*pow(10, level(time)/10))*sin(2*pi*4e9*time)
rsrc tone in 50
xdut in out vdd 0 0 iref hi vdd lna
rload out 0 50

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

tran 10p 492n
write sweep_hi.raw time v(tone) v(out)

alterparam high=0
reset
tran 10p 492n
write sweep_lo.raw time v(tone) v(out)
.endc
.end
