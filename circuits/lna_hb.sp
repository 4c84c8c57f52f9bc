* lna_hb: lna_hb_core with its nine coils, the high band

* The coils are the low band's model with f0 = 7.63 GHz, the band's
* geometric centre, which holds Q between 9.72 and 10 from 6.0 to 9.7 GHz.
* flow = 0 selects the in-band coils. A positive flow selects the
* stability coils of the octave starting at flow.
.subckt lna_hb rf_in rf_out vdd vss vss_rf iref hi en flow=0
+ lm=1.06n lg=0.38n le=0.24n le3=1.41n le5=1.27n l1=1.69n l2=1.44n l3=2.03n lf=2.5n
+ lw_rf_in=0.2p lw_b1=11p lw_e1=11p lw_vss_rf=0.9p f0=7.63e9
xcore core_rf_in rf_out vdd vss core_vss_rf iref hi en lg_a core_b1 core_e1 e3 e5 c1 c2 c3 vdd1 vdd2 vdd3 lm lna_hb_core

* stage 1 wiring inductance, estimated from the planned floor plan
* Q1's base and emitter buses are twelve twentieths of the low band's
* drawn 17.9 and 17.8 pH, with the array in the same row pitch. With Le
* at 0.22 nH they are a twentieth of it.
lwire_rf_in rf_in core_rf_in {max(lw_rf_in, 1e-15)}
lwire_b1 b1 core_b1 {max(lw_b1, 1e-15)}
lwire_e1 e1 core_e1 {max(lw_e1, 1e-15)}
lwire_vss_rf vss_rf core_vss_rf {max(lw_vss_rf, 1e-15)}

.if (flow > 0)
xlm rf_in lm coil_octave l={lm} f0={f0} flow={flow}
xlg lg_a b1 coil_octave l={lg} f0={f0} flow={flow}
xle e1 vss_rf coil_octave l={le} f0={f0} flow={flow}
xle3 e3 vss coil_octave l={le3} f0={f0} flow={flow}
xle5 e5 vss coil_octave l={le5} f0={f0} flow={flow}
xl1 vdd1 c1 coil_octave l={l1} f0={f0} flow={flow}
xlf vdd vdd1 coil_octave l={lf} f0={f0} flow={flow}
xl2 vdd2 c2 coil_octave l={l2} f0={f0} flow={flow}
xl3 vdd3 c3 coil_octave l={l3} f0={f0} flow={flow}
.else
xlm rf_in lm coil l={lm} f0={f0}
xlg lg_a b1 coil l={lg} f0={f0}
xle e1 vss_rf coil l={le} f0={f0}
xle3 e3 vss coil l={le3} f0={f0}
xle5 e5 vss coil l={le5} f0={f0}
xl1 vdd1 c1 coil l={l1} f0={f0}
xlf vdd vdd1 coil l={lf} f0={f0}
xl2 vdd2 c2 coil l={l2} f0={f0}
xl3 vdd3 c3 coil l={l3} f0={f0}
.endif
.ends lna_hb
