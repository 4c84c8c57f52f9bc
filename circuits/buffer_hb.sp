* buffer_hb: high band emitter follower into the 50 ohm load

.subckt buffer_hb c3 rf_out vdd vdd4 vbf vss

* base stopper, 43 ohm
* Damps the negative input resistance of a follower driving a capacitive
* load from the inductive tank. More than this adds noise at the top of
* the band.
xrbf c3 b7 vss rppd w=6u l=0.7u

* Q7, Nx=4 at 2.8 mA (fT 250 GHz)
xq7 vdd4 b7 e7 vss npn13G2 Nx=4

* M8 sink, 1:40 mirror of the bias diode, 2.8 mA at 23 uA/um
* Low gain meets its P1dB row with this current. At 2.0 mA the follower
* alone took 0.6 dB of the 1.15 dB compression at -22 dBm and 8 GHz at
* ss_cold. At 80 um it kept only 0.09 V above saturation at the bottom
* of the -34 dBm swing at ss_hot. Its drain sits about 0.35 V above the
* diode's, so it carries more than 40 times the diode's current.
xm8 e7 vbf vss vss sg13_lv_nmos w=120u l=0.5u ng=24

* output coupling, 6 pF
xcout e7 eo cap_cmim w=63u l=63u

* output match, 20 ohm
* Smaller than the low band's 32 ohm, so the follower's loss falls by
* about 1 dB. With the follower and the pad, S22 is -15.4 dB at tt and
* -12.5 dB at ff_cold.
xrout eo rf_out vss rppd w=20u l=1.24u

* buffer supply, 7.7 pF to VSS behind 10 ohm
* Q7's collector current and stage 3's dumped current close through this
* plate to VSS, where the load and Le5 return. The resistor drops 28 mV in
* high gain.
xrf4 vdd vdd4 vss rppd w=20u l=0.5u
xcl4 vdd4 vss cap_cmim w=88u l=58u

* estimated wire loads
cw_e7 e7 vss 40f
cw_eo eo vss 65f

.ends buffer_hb
