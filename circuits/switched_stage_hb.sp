* switched_stage_hb: high band stage 3, Q5 with four steering units and the range inverters

.subckt switched_stage_hb d2 e5 c3 d3 vdd vdd3 vdd4 vb5 vl hi vss

* coupling from tank 2, 0.3 pF
xcc2 d2 b5 cap_cmim w=14u l=14u

* base feed, 2 kOhm and 1.35 pF
xrb5 vb5 b5 vss rppd w=0.5u l=3.8u
xcvb5 vb5 vss cap_cmim w=30u l=30u

* Q5, 4 x Nx=5 at 0.69 mA (tt)
xq5_1 q5c b5 e5 vss npn13G2 Nx=5
xq5_2 q5c b5 e5 vss npn13G2 Nx=5
xq5_3 q5c b5 e5 vss npn13G2 Nx=5
xq5_4 q5c b5 e5 vss npn13G2 Nx=5

* steering units, 14 um each at 0.69 mA (49 uA/um at tt)
* The four load-side units share tank 3's 0.22 pF, which sets their width.
* Q5 keeps 0.62 V at ss_cold before the tone. Unit 1 always feeds the
* tank. Units 2 to 4 feed it in high gain and dump into the buffer's
* supply VDD4 in low gain, so the step is 20 log10(4) by device ratio. In
* the low band, dumped into VDD3, the dumped current's voltage on the
* plates reached the tank and added 1 dB to the step.
xm6_1 d3 vdd3 q5c vss sg13_lv_nmos w=14u l=0.13u ng=2
xm6_2 d3 range q5c vss sg13_lv_nmos w=14u l=0.13u ng=2
xm6_3 d3 range q5c vss sg13_lv_nmos w=14u l=0.13u ng=2
xm6_4 d3 range q5c vss sg13_lv_nmos w=14u l=0.13u ng=2
xm6_2d vdd4 range_b q5c vss sg13_lv_nmos w=14u l=0.13u ng=2
xm6_3d vdd4 range_b q5c vss sg13_lv_nmos w=14u l=0.13u ng=2
xm6_4d vdd4 range_b q5c vss sg13_lv_nmos w=14u l=0.13u ng=2

* range inverters between VDD3 and VL
* Gates swing from VL to VDD3 so that no thin-oxide device sees more than
* 1.2 V. At ss_cold only 0.81 V is left, so the thick-oxide NMOS works
* near threshold and the gates take about 100 ns to settle after
* power-up. Sizes as the low band's.
xmi1p range_b hi vdd3 vdd3 sg13_hv_pmos w=48u l=0.45u ng=8
xmi1n range_b hi vl vss sg13_hv_nmos w=24u l=0.45u ng=4
xmi2p range range_b vdd3 vdd3 sg13_hv_pmos w=48u l=0.45u ng=8
xmi2n range range_b vl vss sg13_hv_nmos w=24u l=0.45u ng=4

* steering gate decoupling, 0.5 pF
* The inverters leave kilohm gates, which follow the sources through Cgs
* and shift the current split at RF. Half the low band's plates hold them
* as well at 8 GHz. With 1 pF, HI rising 500 ns after EN left the gain
* 1.85 dB short 300 ns later at ss_cold.
xcr range vdd3 cap_cmim w=18.4u l=18.4u
xcrb range_b vdd3 cap_cmim w=18.4u l=18.4u

* tank 3, 459 ohm across the coil, 26.5 ohm in series with it and 30 fF
* Rp times Rs sits near (wL)^2 of L3, as in tanks 1 and 2. Stage 3 carries
* the gain that tank 2's swing cannot, and Rs drops 69 mV at tt in high
* gain, which the follower's sink M8 pays for at ss_cold.
xr3 d3 vdd3 vss rppd w=4u l=6.798u
xct3 d3 vdd3 cap_cmim w=4.45u l=4.45u
xrs3 d3 c3 vss rppd w=10u l=0.751u

* stage 3 supply, 10 pF to VSS behind 10 ohm
* L3, unit 1's gate and the range inverters hang from VDD3, so the tank
* current closes through these plates and Le5, and every steering gate
* sits at the same DC level. The resistor drops 29 mV in high gain.
xrf3 vdd vdd3 vss rppd w=20u l=0.5u
xcl3a vdd3 vss cap_cmim w=58u l=58u
xcl3b vdd3 vss cap_cmim w=58u l=58u

* estimated wire loads
cw_b5 b5 vss 30f
cw_q5c q5c vss 40f
cw_c3 d3 vss 40f

.ends switched_stage_hb
