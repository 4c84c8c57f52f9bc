* input_stage: Q1 array with cascode Q2, dual-resonance match capacitor

.subckt input_stage rf_in lg_a b1 e1 c1 vdd vb1 gnd

* series match capacitor
* Forms the second resonance with Lm at the pad and blocks DC, because Lm
* grounds the pad. 2 pF (36.5 um square) keeps S11 under -12 dB in the
* band with Lm = 3 nH.
xcin rf_in lg_a cap_cmim w=36.5u l=36.5u
xpin lg_a gnd cparasitic c=60f

* base feed, 2 kOhm with the 1.4 pF of the array gives 3 ns
xrb1 vb1 b1 gnd rppd w=0.5u l=7.6u
xcvb1 vb1 gnd cap_cmim w=30u l=30u

* Q1: 30 x Nx=10 at 0.2 mA each
* At 20 uA per emitter unit the fT table gives about 25 GHz, so the
* array's own junction capacitance (about 1.4 pF) sets fT_eff near
* 26 GHz with no outside base-emitter capacitor, and rb/30 is negligible.
xq1_1 q1c b1 e1 gnd npn13G2 Nx=10
xq1_2 q1c b1 e1 gnd npn13G2 Nx=10
xq1_3 q1c b1 e1 gnd npn13G2 Nx=10
xq1_4 q1c b1 e1 gnd npn13G2 Nx=10
xq1_5 q1c b1 e1 gnd npn13G2 Nx=10
xq1_6 q1c b1 e1 gnd npn13G2 Nx=10
xq1_7 q1c b1 e1 gnd npn13G2 Nx=10
xq1_8 q1c b1 e1 gnd npn13G2 Nx=10
xq1_9 q1c b1 e1 gnd npn13G2 Nx=10
xq1_10 q1c b1 e1 gnd npn13G2 Nx=10
xq1_11 q1c b1 e1 gnd npn13G2 Nx=10
xq1_12 q1c b1 e1 gnd npn13G2 Nx=10
xq1_13 q1c b1 e1 gnd npn13G2 Nx=10
xq1_14 q1c b1 e1 gnd npn13G2 Nx=10
xq1_15 q1c b1 e1 gnd npn13G2 Nx=10
xq1_16 q1c b1 e1 gnd npn13G2 Nx=10
xq1_17 q1c b1 e1 gnd npn13G2 Nx=10
xq1_18 q1c b1 e1 gnd npn13G2 Nx=10
xq1_19 q1c b1 e1 gnd npn13G2 Nx=10
xq1_20 q1c b1 e1 gnd npn13G2 Nx=10
xpb1 b1 gnd cparasitic c=40f
xpe1 e1 gnd cparasitic c=40f
xpq1c q1c gnd cparasitic c=30f

* Q2 cascode, Nx=4 at 6 mA (fT near 300 GHz, 0.5 mA per unit)
xq2_1 c1 b2 q1c gnd npn13G2 Nx=10
xq2_2 c1 b2 q1c gnd npn13G2 Nx=10
xq2_3 c1 b2 q1c gnd npn13G2 Nx=10

* cascode base from VDD, 2 kOhm and 4 pF (8 ns)
xrb2 vdd b2 gnd rppd w=0.5u l=3.8u
xcb2 b2 gnd cap_cmim w=55u l=55u

* tank 1 damping, sets loaded Q near 1 with L1
xr1 c1 vdd gnd rppd w=8u l=5.5u
xct1 c1 gnd cap_cmim w=10u l=10u
xpc1 c1 gnd cparasitic c=40f

.ends input_stage
