* lna as the behavioural model, for a receiver's schematic

* The card lna_fit comes from python3 -m dervish.model, fitted at one
* corner. It must be included beside this file, with model/lna.va compiled
* by OpenVAF and loaded by pre_osdi.
.subckt lna rf_in rf_out vdd vss vss_rf iref hi en
nlna rf_in rf_out vdd vss vss_rf iref hi en lna_fit
.ends lna
