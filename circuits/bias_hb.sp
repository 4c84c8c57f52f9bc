* bias_hb: high band reference, Widlar PTAT cell, replicas, VL divider and power-down

.subckt bias_hb iref en vdd vb1 vb3 vb5 vbf vl vss

* IREF's series resistor, 500 ohm
* A discharge into IREF then goes to the pin's ESD diodes instead of
* through Qw1, whose self-heating ran away in the 2 kV HBM runs. It raises
* the pin by 50 mV at 100 uA.
xrref iref ref vss rppd w=2u l=3.6u

* reference diode
xqw1 ref ref vss vss npn13G2 Nx=1

* Widlar cell, 8:1 emitter ratio
* VT ln(8 x 100 uA / I) across 186 ohm, rising with absolute temperature
xqw2 nw ref ew vss npn13G2 Nx=8
xrw ew vss vss rppd w=4u l=2.6u

* PMOS mirror, 10 uA/um, on its own supply
* Low density keeps VSG near 0.73 V at ss_cold, which leaves Qw2 0.6 V.
xmp0 nw nw vdds vdds sg13_lv_pmos w=20u l=0.5u ng=4
xmp1 vb1 nw vdds vdds sg13_lv_pmos w=28.5u l=0.5u ng=4
xmp3 vb3 nw vdds vdds sg13_lv_pmos w=14.5u l=0.5u ng=4
xmp5 vb5 nw vdds vdds sg13_lv_pmos w=13.8u l=0.5u ng=4
xmpf vbf nw vdds vdds sg13_lv_pmos w=6.0u l=0.5u ng=2
xcnw nw vdds cap_cmim w=20u l=20u

* mirror supply switch, 120 um thick oxide
* With EN low VDDS is pulled to VSS with the reference, the mirror's gate
* and every bias line, so no thin-oxide terminal of the mirror is left at
* VDD while another sits at VSS.
xmhs vdds enb vdd vdd sg13_hv_pmos w=120u l=0.45u ng=8

* Q1 replica, Nx=5 at 275 uA (tt), 1:24
* Half of one of Q1's 12 devices at the same density. Its base resistor is
* 24 times Q1's feed resistor, so the base-current drops match and cancel
* over beta and temperature, and its emitter resistor is 24 times Le's DC
* resistance (13.8 ohm for 0.58 ohm).
xqr1 vb1 br1 er1 vss npn13G2 Nx=5
xrr1 vb1 br1 vss rppd w=0.5u l=188u
xre1 er1 vss vss rppd w=14.5u l=0.5u

* Q3 and Q5 replicas, Nx=1 against 20 units
* Nx=1 is the kit's smallest device, so these stay at 1:20. Emitter
* resistors are 20 times the coils' DC resistance (67 ohm for Le3's
* 3.4 ohm, 61 ohm for Le5's 3.0 ohm).
xqr3 vb3 br3 er3 vss npn13G2 Nx=1
xrr3 vb3 br3 vss rppd w=0.5u l=81u
xre3 er3 vss vss rppd w=3u l=0.51u
xqr5 vb5 br5 er5 vss npn13G2 Nx=1
xrr5 vb5 br5 vss rppd w=0.5u l=81u
xre5 er5 vss vss rppd w=4u l=0.67u

* M8 diode, 64 uA, 1:40
xmnf vbf vbf vss vss sg13_lv_nmos w=3u l=0.5u ng=1
xcvbf vbf vss cap_cmim w=30u l=30u

* VL at 0.41 of VDD, 16.8 and 11.7 kOhm
* An off steering device in low gain has its gate at VL and its drain on
* tank 3, so VL sets its gate-drain stress at the low-gain P1dB. A higher
* VL leaves the range inverters too little supply at ss_cold. The divider
* opens at its bottom with EN low, so VL rises to VDD with the tank nodes.
xrl1 vdd vl vss rppd w=0.5u l=32.2u
xrl2 vl vlb vss rppd w=0.5u l=22.3u
xmvl vlb en vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xcvl vl vss cap_cmim w=30u l=30u

* power-down, every switch thick oxide
* With EN low VDDS, the reference and every bias line are pulled to VSS.
* Left to the replicas the lines would decay as 1/t, and the arrays would
* mirror that current.
xmei enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmen enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmsd vdds enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmrd ref enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmfd vbf enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmd1 vb1 enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmd3 vb3 enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmd5 vb5 enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

.ends bias_hb
