* lna_hb_core: the high band core, five blocks, pin protection and supply decoupling

.subckt lna_hb_core rf_in rf_out vdd vss vss_rf iref hi en lg_a b1 e1 e3 e5 c1 c2 c3 vdd1 vdd2 vdd3 lm

xin rf_in lg_a b1 e1 c1 vdd vdd1 lm vb1 vss vss_rf input_stage_hb
xgain c1 e3 c2 vdd vdd2 vb3 vss gain_stage_hb
xsw c2 e5 c3 vdd vdd3 vdd4 vb5 vl hi vss switched_stage_hb
xbuf c3 rf_out vdd vdd4 vbf vss buffer_hb
xbias iref en vdd vb1 vb3 vb5 vbf vl vss bias_hb
xesd rf_in rf_out hi en iref vdd vss vss_rf esd

* ground tie, 15 ohm from VSS_RF to VSS
* As the low band's. It damps the ring of the two ground leads and the
* capacitance between the grounds, and carries no DC.
xtie vss_rf vss vss rppd w=13.4u l=0.5u

* supply decoupling, 10 pF in two plates through 5 ohm
* The resistor damps the plates against the VDD and VSS leads, as in the
* low band.
xcd1 vdd pd cap_cmim w=58u l=58u
xcd2 vdd pd cap_cmim w=58u l=58u
xrd pd vss vss rppd w=40u l=0.5u

.ends lna_hb_core
