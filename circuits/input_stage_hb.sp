* input_stage_hb: high band Q1 array with cascode Q2 and the series match capacitor

.subckt input_stage_hb rf_in lg_a b1 e1 c1 d1 vdd vdd1 lm vb1 vss vss_rf

* series match capacitor, 1.80 pF
* Fitted with Lm, Lg, Le and Lm's return over the five corners and the
* rated lead points, with the ESD cells' metal at the pad.
xcin rf_in lg_a cap_cmim w=34.61u l=34.61u

* base feed, 4 kOhm and 1.35 pF
xrb1 vb1 b1 vss rppd w=0.5u l=7.6u
xcvb1 vb1 vss_rf cap_cmim w=30u l=30u

* Q1, 12 x Nx=10 at 0.55 mA (tt)
* Near twice the low band's density, so the array keeps its current gain
* at the top of the band. The mirror was widened by 14 % for NF at
* 9.7 GHz, within the 26 mW row. rb/12 is 1 ohm.
xq1_1 q1c b1 e1 vss npn13G2 Nx=10
xq1_2 q1c b1 e1 vss npn13G2 Nx=10
xq1_3 q1c b1 e1 vss npn13G2 Nx=10
xq1_4 q1c b1 e1 vss npn13G2 Nx=10
xq1_5 q1c b1 e1 vss npn13G2 Nx=10
xq1_6 q1c b1 e1 vss npn13G2 Nx=10
xq1_7 q1c b1 e1 vss npn13G2 Nx=10
xq1_8 q1c b1 e1 vss npn13G2 Nx=10
xq1_9 q1c b1 e1 vss npn13G2 Nx=10
xq1_10 q1c b1 e1 vss npn13G2 Nx=10
xq1_11 q1c b1 e1 vss npn13G2 Nx=10
xq1_12 q1c b1 e1 vss npn13G2 Nx=10

* Q2 cascode, 3 x Nx=10 at 2.2 mA
* Three devices keep tank 1's capacitance small; a fourth bought no noise.
xq2_1 d1 b2 q1c vss npn13G2 Nx=10
xq2_2 d1 b2 q1c vss npn13G2 Nx=10
xq2_3 d1 b2 q1c vss npn13G2 Nx=10

* cascode base from VDD, 2 kOhm and 4.5 pF through 1 ohm
* Q2's base resistance reaches the output through the collector node of
* Q1, so the low band's 5 ohm damping cost 0.2 dB of NF at 9.7 GHz here.
xrb2 vdd b2 vss rppd w=0.5u l=3.8u
xcb2 pb2 vss_rf cap_cmim w=55u l=55u
xrb2d b2 pb2 vss rppd w=200u l=0.5u

* tank 1, 295 ohm across the coil and 22.6 ohm in series with it
* Rp times Rs is near (wL)^2 of L1 at 8 GHz, so the tank's impedance does
* not follow the sheet resistance to first order. Rs carries 6.05 mA of
* Q2's 6.6 mA (the rest goes through Rp) and drops 0.137 V at tt, which
* Q2's VCE in low gain pays for at ff_cold. The 54 fF plate lets L1 shrink
* to 1.69 nH so that Rs stays small.
xr1 d1 vdd1 vss rppd w=4u l=4.264u
xct1 d1 vdd1 cap_cmim w=5.95u l=5.95u
xrs1 d1 c1 vss rppd w=10u l=0.6u

* stage 1 supply, 10 pF from VDD1 to VSS_RF behind 100 ohm
xrfeed vdd vdd1 vss rppd w=2u l=0.5u
xcs1 vdd1 vss_rf cap_cmim w=58u l=58u
xcs2 vdd1 vss_rf cap_cmim w=58u l=58u

* Lm's return, 6.5 ohm
xrlm lm vss_rf vss rppd w=40u l=0.727u

* estimated wire loads
* Buses of the 12-device array are twelve twentieths of the low band's
* extracted ones, tanks as the low band's. The pad trace and C_in run
* over a metal shield on VSS_RF: over the substrate, 0.2 nH on VSS took
* S11 to -7.3 dB at ff_cold.
cw_rf_in rf_in vss_rf 45f
cw_lg_a lg_a vss_rf 44f
cw_b1 b1 vss_rf 60f
cw_e1 e1 vss_rf 100f
cw_q1c q1c vss 85f
cw_c1 d1 vss 35f

.ends input_stage_hb
