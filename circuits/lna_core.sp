* lna_core: the drawn core, five blocks and supply decoupling

.subckt lna_core rf_in rf_out vdd gnd iref hi lg_a b1 e1 e3 e5 c1 c2 c3

xin rf_in lg_a b1 e1 c1 vdd vb1 gnd input_stage
xgain c1 e3 c2 vdd vb3 gnd gain_stage
xsw c2 e5 c3 vdd vb5 vl hi gnd switched_stage
xbuf c3 rf_out vdd vbf gnd buffer
xbias iref vdd vb1 vb3 vb5 vbf vl gnd bias

* supply decoupling, 20 pF in four plates
xcd1 vdd gnd cap_cmim w=58u l=58u
xcd2 vdd gnd cap_cmim w=58u l=58u
xcd3 vdd gnd cap_cmim w=58u l=58u
xcd4 vdd gnd cap_cmim w=58u l=58u

.ends lna_core
