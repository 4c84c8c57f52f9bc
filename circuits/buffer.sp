* buffer: emitter follower into the 50 ohm load

.subckt buffer c3 rf_out vdd vbf vss

* base stopper, 43 ohm
* Damps the negative input resistance of a follower driving a capacitive
* load from the inductive tank. More than this adds noise at the top of
* the band.
xrbf c3 b7 vss rppd w=6u l=0.7u

* Q7, Nx=4 at 2.7 mA (fT 270 GHz)
* re is 7 ohm at Nx=4 against 14 ohm at Nx=2, which cost 1 dB into 50 ohm.
xq7 vdd b7 e7 vss npn13G2 Nx=4

* M8 sink, 1:20 mirror of the bias diode
* 22 uA/um (gm/ID near 7) keeps it 0.2 V out of triode at the bottom of
* the output swing at ss_cold.
xm8 e7 vbf vss vss sg13_lv_nmos w=80u l=0.5u ng=16

* output coupling, 6 pF
xcout e7 eo cap_cmim w=63u l=63u

* output match, 32 ohm
xrout eo rf_out vss rppd w=20u l=2.2u

.ends buffer
