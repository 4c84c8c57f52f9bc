* buffer_hb: high band emitter follower into the 50 ohm load

.subckt buffer_hb c3 rf_out vdd vdd4 vbf vss

* base stopper, 43 ohm
* Damps the negative input resistance of a follower driving a capacitive
* load from the inductive tank. More than this adds noise at the top of
* the band.
xrbf c3 b7 vss rppd w=6u l=0.7u

* Q7, Nx=4 at 2.2 mA (fT 245 GHz)
xq7 vdd4 b7 e7 vss npn13G2 Nx=4

* M8 sink, 1:40 mirror of the bias diode, 2.2 mA
* 27 uA/um (gm/ID near 7) keeps it 0.2 V out of triode at the bottom of
* the output swing at ss_cold. Its drain sits 0.35 V above the diode's,
* so it carries 2.2 mA rather than 40 x 48 uA. A third less than before
* would have matched the output resistor's 3.35 dB, but the low-gain
* compression at -22 dBm at ss_cold was already 0.78 dB at this current.
xm8 e7 vbf vss vss sg13_lv_nmos w=80u l=0.5u ng=16

* output coupling, 6 pF
xcout e7 eo cap_cmim w=63u l=63u

* output match, 32 ohm
* With the follower's own 18 ohm the output is 50 ohm (S22 -19 dB at tt)
* for 3.35 dB of gain. A lossless match would load the follower with
* 18 ohm and halve the swing its sink can deliver.
xrout eo rf_out vss rppd w=20u l=1.24u

* buffer_hb supply, 7.7 pF to VSS behind 10 ohm
* Q7's collector current and stage 3's dumped current close through this
* plate to VSS, where the load and Le5 return. Q7's collector barely moves
* the output, so the two loops share one node. The resistor drops 22 mV
* in high gain and 36 mV in low gain.
xrf4 vdd vdd4 vss rppd w=20u l=0.5u
xcl4 vdd4 vss cap_cmim w=88u l=58u

* estimated wire loads
cw_e7 e7 vss 40f
cw_eo eo vss 65f

.ends buffer_hb
