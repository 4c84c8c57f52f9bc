dervish-rx-hb device headroom with an 8 GHz tone, both gain ranges

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

* High gain is read at -34 dBm, which gives the output of low gain at
* -22 dBm. Above that level the receiver is meant to be in low gain.
* Thin-oxide stress is read again at each range's input P1dB at ff_cold
* (-29.73 and -18.54 dBm on the schematic), rounded up to whole dBm.
.param ramp=1u settle=0.2u pin_dbm=-34 high=1 enable=1
.param amplitude={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* supply and reference, both ramped from zero
vsup vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 100u)
riref vdd iref 1meg

* HI follows the supply in high gain and sits at ground in low gain, and
* so does EN, which is low in the power-down run
ehi hi 0 vdd 0 {high}
een en 0 vdd 0 {enable}

* tone 200 ns after the ramp, once the steering gates have reached VL
vsrc src 0 dc 0 sin(0 {amplitude} 8g {ramp+settle})
rsrc src in 50
xdut in out vdd 0 0 iref hi en lna_hb
rload out 0 50

* node voltages and every MOS threshold
* The command bench puts each device's vth after .save all, named from
* the run's own netlist, because extraction renumbers the devices.
.save all

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* only the last 5 ns are kept
* The tone runs 20 ns, the 160 cycles of the low band's 40 ns at 4 GHz,
* which keeps each run's cost near the low band's.
tran 1n 1.22u 1.215u
write headroom_hi.raw

alterparam high=0
alterparam pin_dbm=-22
reset
tran 1n 1.22u 1.215u
write headroom_lo.raw

alterparam high=1
alterparam pin_dbm=-29
reset
tran 1n 1.22u 1.215u
write headroom_p1db_hi.raw

alterparam high=0
alterparam pin_dbm=-18
reset
tran 1n 1.22u 1.215u
write headroom_p1db_lo.raw

* powered down, with the low-gain P1dB tone still at the input
alterparam enable=0
reset
tran 1n 1.22u 1.215u
write headroom_off.raw
.endc
.end
