Memoryless cubic amplifier for the compression measurement
* The output is y = 2 x - 29 x^3 of the voltage x across the 50 ohm input
* termination, so the input P1dB follows from the third-order term alone.

.param amp=0.01
vsrc src 0 dc 0 sin(0 {amp} 4e9)
rsource src in 50
rin in 0 50
bcubic out 0 v = 2 * v(in) - 29 * v(in) * v(in) * v(in)
rload out 0 50

.control
set num_threads=1
set filetype=ascii
let index = 0
* Amplitudes are deliberately out of order, as a real sweep may be.
foreach amp 0.1 0.01 0.3 0.02 0.15 0.05 0.2 0.25 0.18
  alterparam amp = $amp
  reset
  tran 1p 10n 0 1p
  let index = index + 1
  set name = p1db_{$&index}.raw
  write $name time v(src) v(out)
end
.endc
.end
