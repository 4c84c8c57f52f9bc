* lna: lna_core with its nine coils

* L2 and L3 each carry 0.15 nH more than their tanks need, to make up for
* the 10 pF plates in series at their supply ends.
* flow = 0 selects the in-band coils. A positive flow selects the
* stability coils of the octave starting at flow.
.subckt lna rf_in rf_out vdd vss vss_rf iref hi en flow=0
+ lm=6.5n lg=1.25n le=0.36n le3=3.5n le5=2.5n l1=3.6n l2=2.95n l3=5.15n lf=5n
+ lw_rf_in=0.2p lw_b1=17.9p lw_e1=17.8p lw_vss_rf=0.9p
xcore core_rf_in rf_out vdd vss core_vss_rf iref hi en lg_a core_b1 core_e1 e3 e5 c1 c2 c3 vdd1 vdd2 vdd3 lm lna_core

* stage 1 wiring inductance, printed by make wiring (layout/lna_core.py --wiring)
* Capacitance-only extraction never sees these, so they sit between the
* core's pins and the coils. A zero is kept as 1 fH.
lwire_rf_in rf_in core_rf_in {max(lw_rf_in, 1e-15)}
lwire_b1 b1 core_b1 {max(lw_b1, 1e-15)}
lwire_e1 e1 core_e1 {max(lw_e1, 1e-15)}
lwire_vss_rf vss_rf core_vss_rf {max(lw_vss_rf, 1e-15)}

.if (flow > 0)
xlm rf_in lm coil_octave l={lm} flow={flow}
xlg lg_a b1 coil_octave l={lg} flow={flow}
xle e1 vss_rf coil_octave l={le} flow={flow}
xle3 e3 vss coil_octave l={le3} flow={flow}
xle5 e5 vss coil_octave l={le5} flow={flow}
xl1 vdd1 c1 coil_octave l={l1} flow={flow}
xlf vdd vdd1 coil_octave l={lf} flow={flow}
xl2 vdd2 c2 coil_octave l={l2} flow={flow}
xl3 vdd3 c3 coil_octave l={l3} flow={flow}
.else
xlm rf_in lm coil l={lm}
xlg lg_a b1 coil l={lg}
xle e1 vss_rf coil l={le}
xle3 e3 vss coil l={le3}
xle5 e5 vss coil l={le5}
xl1 vdd1 c1 coil l={l1}
xlf vdd vdd1 coil l={lf}
xl2 vdd2 c2 coil l={l2}
xl3 vdd3 c3 coil l={l3}
.endif
.ends lna
