dervish-rx 2 kV human-body-model discharge into one pin, unpowered

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

* pin 1 RF_IN, 2 RF_OUT, 3 HI, 4 IREF, 5 VSS_RF, 6 VDD, 7 EN, always against VSS
.param pin=1 vhbm=2000 lhbm=7.5u

* tester, 100 pF through 1.5 kOhm
* The series inductance sets the rise of the pulse, about 2.2 L/R into a
* short. The capacitor is charged through its initial condition, so the
* run must use uic.
chbm hv 0 100p ic={vhbm}
rhbm hv hl 1.5k
lhbm hl zap {lhbm}

* VSS is the return, and VDD is held at 0 V unless it is the stressed pin.
* signoff wants {vdd} in every deck, so the grounded supply is written as
* 0*vdd. VSS_RF, HI, EN, IREF and the RF pins float unless stressed, so an RF_IN
* discharge must cross the VSS_RF pair and the 15 ohm tie rather than leave
* through Lm.
vvss vss 0 0
vvdd supply 0 {0*vdd}
rvdd supply vdd {pin == 6 ? 1T : 1m}

* pin selection, 1 mOhm to the stressed pin and 1 TOhm to the rest
vzap zap fan 0
rzap1 fan rf_in {pin == 1 ? 1m : 1T}
rzap2 fan rf_out {pin == 2 ? 1m : 1T}
rzap3 fan hi {pin == 3 ? 1m : 1T}
rzap4 fan iref {pin == 4 ? 1m : 1T}
rzap5 fan vss_rf {pin == 5 ? 1m : 1T}
rzap6 fan vdd {pin == 6 ? 1m : 1T}
rzap7 fan en {pin == 7 ? 1m : 1T}

xdut rf_in rf_out vdd vss vss_rf iref hi en lna

.save i(vzap) v(vss) v(rf_in) v(rf_out) v(hi) v(en) v(iref) v(vss_rf) v(vdd)
+ v(xdut.lg_a) v(xdut.b1) v(xdut.e1) v(xdut.xcore.xin_q1c) v(xdut.xcore.xin_b2)
+ v(xdut.vdd1) v(xdut.xcore.vb1) v(xdut.xcore.vl) v(xdut.xcore.xbias_ew) v(xdut.xcore.xbias_ref)
+ v(xdut.xcore.xbuf_b7) v(xdut.xcore.xbuf_e7)

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* the pulse is over after 3 time constants of 150 ns
tran 0.1n 500n uic
write hbm.raw i(vzap) v(vss) v(rf_in) v(rf_out) v(hi) v(en) v(iref) v(vss_rf) v(vdd)
+ v(xdut.lg_a) v(xdut.b1) v(xdut.e1) v(xdut.xcore.xin_q1c) v(xdut.xcore.xin_b2)
+ v(xdut.vdd1) v(xdut.xcore.vb1) v(xdut.xcore.vl) v(xdut.xcore.xbias_ew) v(xdut.xcore.xbias_ref)
+ v(xdut.xcore.xbuf_b7) v(xdut.xcore.xbuf_e7)
.endc
.end
