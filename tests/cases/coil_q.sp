coil quality factor
.include ../../circuits/coil.sp
iband 0 band dc 1m ac 1
xband band 0 coil l=2n
ioct 0 oct dc 1m ac 1
xoct oct 0 coil_octave l=2n flow=16e9
.control
set num_threads=1
set filetype=ascii
op
write coil_dc.raw v(band) v(oct)
ac lin 37 3.1e9 4.9e9
write coil_band.raw v(band)
ac lin 1 16e9 16e9
write coil_octave.raw v(oct)
.endc
.end
