* lna_hb_core: the high band core, five blocks, pin protection and supply decoupling

.subckt lna_hb_core rf_in rf_out vdd vss vss_rf iref hi en lg_a b1 e1 e3 e5 c1 c2 c3 vdd1 vdd2 vdd3 lm

xin rf_in lg_a b1 e1 c1 d1 vdd vdd1 lm vb1 vss vss_rf input_stage_hb
xgain d1 e3 c2 d2 vdd vdd2 vb3 vss gain_stage_hb
xsw d2 e5 c3 d3 vdd vdd3 vdd4 vb5 vl hi vss switched_stage_hb
xbuf d3 rf_out vdd vdd4 vbf vss buffer_hb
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

* estimated metal of the ESD cells
* Their own Metal1 and Metal2, which the low band's whole-core extraction
* found beside the cells: about 30 fF on each protected pin, half to VDD
* and half to VSS, and 190 fF between the supplies.
cw_esd_rf_in_vdd rf_in vdd 15f
cw_esd_rf_in_vss rf_in vss 14f
cw_esd_rf_out_vdd rf_out vdd 15f
cw_esd_rf_out_vss rf_out vss 11f
cw_esd_hi_vdd hi vdd 15f
cw_esd_hi_vss hi vss 14f
cw_esd_en_vdd en vdd 15f
cw_esd_en_vss en vss 18f
cw_esd_iref_vdd iref vdd 15f
cw_esd_iref_vss iref vss 15f
cw_esd_vdd_vss vdd vss 188f
cw_esd_vss_rf vss vss_rf 27f

.ends lna_hb_core
