* switched_stage: stage 3, Q5 with four steering units and the range inverters

.subckt switched_stage c2 e5 c3 vdd vb5 vl hi vss

* coupling from tank 2, 0.6 pF
xcc2 c2 b5 cap_cmim w=20u l=20u

* base feed, 2 kOhm and 1.35 pF
xrb5 vb5 b5 vss rppd w=0.5u l=3.8u
xcvb5 vb5 vss cap_cmim w=30u l=30u

* Q5, 4 x Nx=5 at 0.49 mA (fT 95 GHz)
* Stage 3 gave up most of the current cut. Its gain is set by Le5 and its
* load, and its noise is divided by the gain ahead of it.
xq5_1 q5c b5 e5 vss npn13G2 Nx=5
xq5_2 q5c b5 e5 vss npn13G2 Nx=5
xq5_3 q5c b5 e5 vss npn13G2 Nx=5
xq5_4 q5c b5 e5 vss npn13G2 Nx=5

* steering units, 20 um each at 0.49 mA (24 uA/um, gm/ID near 10)
* Wide enough that their sources hold Q5 above 0.4 V at ss_cold.
* Unit 1 always feeds the tank. Units 2 to 4 feed it in high gain and
* dump into VDD in low gain, so the step is 20 log10(4) by device ratio.
xm6_1 c3 vdd q5c vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6_2 c3 range q5c vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6_3 c3 range q5c vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6_4 c3 range q5c vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6_2d vdd range_b q5c vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6_3d vdd range_b q5c vss sg13_lv_nmos w=20u l=0.13u ng=4
xm6_4d vdd range_b q5c vss sg13_lv_nmos w=20u l=0.13u ng=4

* range inverters between VDD and VL
* Gates swing from VL to VDD so that no thin-oxide device sees more than
* 1.2 V. At ss_cold only 0.88 V is left, so the thick-oxide NMOS works
* near threshold and the gates take about 100 ns to settle after
* power-up; the devices are three times the width that switched at VL
* = 0.34 VDD.
xmi1p range_b hi vdd vdd sg13_hv_pmos w=48u l=0.45u ng=8
xmi1n range_b hi vl vss sg13_hv_nmos w=24u l=0.45u ng=4
xmi2p range range_b vdd vdd sg13_hv_pmos w=48u l=0.45u ng=8
xmi2n range range_b vl vss sg13_hv_nmos w=24u l=0.45u ng=4

* steering gate decoupling, 1 pF
* The inverters leave kilohm gates, which follow the sources through Cgs
* and shift the current split at RF (the step read 8.8 dB without them).
xcr range vdd cap_cmim w=26u l=26u
xcrb range_b vdd cap_cmim w=26u l=26u

* tank 3, 267 ohm damping
xr3 c3 vdd vss rppd w=4u l=3.85u

.ends switched_stage
