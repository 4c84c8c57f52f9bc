Memoryless cubic amplifier swept as in the model bench
* The output is 4 (x - x^3/(3 vsat^2)) of the voltage x across the 50 ohm
* input termination, so its input P1dB follows from vsat alone. The tone
* climbs from -34 dBm in 2 dB steps of 12 ns, as in the model bench.

.param vsat=0.05 steps=13
.param pin_start=-34 pin_step=2 dwell=12n
.func level(t) {min(pin_start + pin_step*floor(t/dwell), pin_start + pin_step*(steps - 1))}
btone tone 0 v = sqrt(8*50*1e-3*pow(10, level(time)/10))*sin(2*pi*4e9*time)
rsource tone in 50
rin in 0 50
bcubic out 0 v = 4 * (v(in) - v(in) * v(in) * v(in) / (3 * vsat * vsat))
rload out 0 50

.control
set num_threads=1
set filetype=ascii
tran 5p 156n
write sweep_lo.raw time v(tone) v(out)
.endc
.end
