* esd: pin protection, the kit's 2 kV diodes and supply clamp

.subckt esd rf_in rf_out hi en iref vdd vss vss_rf

* RF_IN, 21 fF up and 33 fF down at 1.5 V reverse
* The pad sits at 0 V through Lm, so both diodes stay reverse biased and
* only their capacitance reaches the match.
xdin_up vdd rf_in vss diodevdd_2kv
xdin_down vdd rf_in vss diodevss_2kv

* RF_OUT, AC coupled, at the load's 0 V
xdout_up vdd rf_out vss diodevdd_2kv
xdout_down vdd rf_out vss diodevss_2kv

* HI, EN and IREF
xdhi_up vdd hi vss diodevdd_2kv
xdhi_down vdd hi vss diodevss_2kv
xden_up vdd en vss diodevdd_2kv
xden_down vdd en vss diodevss_2kv
xdiref_up vdd iref vss diodevdd_2kv
xdiref_down vdd iref vss diodevss_2kv

* VSS_RF to VSS, antiparallel
* VSS_RF taps no substrate, so without this pair a discharge between the
* grounds would cross stage 1. The up diode's well sits on VSS.
xdrf_up vss vss_rf vss diodevdd_2kv
xdrf_down vdd vss_rf vss diodevss_2kv

* VDD clamp, gate-grounded 168/0.36 um, 4.6 uA leakage at tt and 85 C
xclamp vdd vss nmoscl_2

.ends esd
