* gain_stage_hb: high band stage 2, Q3 with emitter coil under common-gate M4

.subckt gain_stage_hb c1 e3 c2 vdd vdd2 vb3 vss

* coupling from tank 1, 0.6 pF
xcc1 c1 b3 cap_cmim w=14u l=14u

* base feed, 2 kOhm and 1.35 pF
xrb3 vb3 b3 vss rppd w=0.5u l=3.8u
xcvb3 vb3 vss cap_cmim w=30u l=30u

* Q3, 4 x Nx=5 at 0.62 mA (125 uA per unit, fT 113 GHz)
* 20 units against a Nx=1 replica at the same density. Le3 sets the
* stage's transconductance, so the cut from 0.8 mA cost little gain.
xq3_1 q3c b3 e3 vss npn13G2 Nx=5
xq3_2 q3c b3 e3 vss npn13G2 Nx=5
xq3_3 q3c b3 e3 vss npn13G2 Nx=5
xq3_4 q3c b3 e3 vss npn13G2 Nx=5

* M4 common gate, gate on the stage's own supply
* An npn cascode would leave Q3 under 0.4 V at ss_cold, so a thin-oxide
* device holds Q3's collector one VGS below VDD2. At 16 uA/um (gm/ID near
* 11) that VGS left Q3 0.42 V at the -22 dBm peak at ss_cold, where
* 27 uA/um left it 0.38 V. It now runs at 12.5 uA/um (gm/ID near 12).
xm4 c2 vdd2 q3c vss sg13_lv_nmos w=120u l=0.13u ng=24

* tank 2, 100 ohm damping
xr2 c2 vdd2 vss rppd w=8u l=5.6u

* stage 2 supply, 10 pF to VSS behind 10 ohm
* L2 hangs from VDD2, so the tank's current closes through these plates
* and Le3 rather than through the VDD and VSS leads. With a short VDD lead
* and 0.5 nH on VSS, the VSS lead carried 33 mA for every 56 mA in Le3
* (4 GHz, tt, 1 V source), and now carries 3 mA. The resistor drops 24 mV.
xrf2 vdd vdd2 vss rppd w=20u l=0.5u
xcl2a vdd2 vss cap_cmim w=58u l=58u
xcl2b vdd2 vss cap_cmim w=58u l=58u

* estimated wire loads
cw_b3 b3 vss 30f
cw_q3c q3c vss 40f
cw_c2 c2 vss 40f

.ends gain_stage_hb
