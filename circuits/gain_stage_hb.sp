* gain_stage_hb: high band stage 2, Q3 with emitter coil under common-gate M4

.subckt gain_stage_hb d1 e3 c2 d2 vdd vdd2 vb3 vss

* coupling from tank 1, 0.3 pF
xcc1 d1 b3 cap_cmim w=14u l=14u

* base feed, 2 kOhm and 1.35 pF
xrb3 vb3 b3 vss rppd w=0.5u l=3.8u
xcvb3 vb3 vss cap_cmim w=30u l=30u

* Q3, 4 x Nx=5 at 0.73 mA (tt)
* 20 units against a Nx=1 replica at the same density
xq3_1 q3c b3 e3 vss npn13G2 Nx=5
xq3_2 q3c b3 e3 vss npn13G2 Nx=5
xq3_3 q3c b3 e3 vss npn13G2 Nx=5
xq3_4 q3c b3 e3 vss npn13G2 Nx=5

* M4 common gate, gate on the stage's own supply, 18 uA/um at tt
* Four fifths of the low band's width for its share of tank 2's 0.22 pF.
* Its VGS adds to tank 2's swing in its drain-source stress at the
* low-gain P1dB level.
xm4 d2 vdd2 q3c vss sg13_lv_nmos w=160u l=0.13u ng=32

* tank 2, 220 ohm across the coil and 20 ohm in series with it
* Rp times Rs sits near (wL)^2 of L2, as in tank 1. Tank 2's swing at 8 GHz
* sets Q5's headroom and M4's margin in low gain, so stage 2 gives about
* 0.3 dB with Le3 at 1.41 nH, and the gain goes into stages 1 and 3. Rs
* carries 2.64 mA of M4's 2.92 mA and drops 53 mV at tt.
xr2 d2 vdd2 vss rppd w=4u l=3.115u
xrs2 d2 c2 vss rppd w=10u l=0.503u

* stage 2 supply, 10 pF to VSS behind 10 ohm
* L2 hangs from VDD2, so the tank's current closes through these plates
* and Le3 rather than through the VDD and VSS leads. The resistor drops
* 29 mV.
xrf2 vdd vdd2 vss rppd w=20u l=0.5u
xcl2a vdd2 vss cap_cmim w=58u l=58u
xcl2b vdd2 vss cap_cmim w=58u l=58u

* estimated wire loads
cw_b3 b3 vss 30f
cw_q3c q3c vss 40f
cw_c2 d2 vss 40f

.ends gain_stage_hb
