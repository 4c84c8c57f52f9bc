* coil: lumped spiral model, kept outside the drawn core

* In-band coil. The series R sets Q = 20 at f0 and the parallel R sets
* Q = 20 at f0 too, so the two together hold Q between 9.7 and 10 over
* 3.1 to 4.9 GHz.
.subckt coil p n l=1n f0=4e9
rs p mid {6.283185*f0*l/20}
ls mid n {l}
rp p n {20*6.283185*f0*l}
.ends coil

* Stability coil for one octave starting at flow. Only the AC value of
* the series R changes, to Q = 10 at flow, and there is no parallel R.
* The DC value stays that of the in-band coil so that every octave runs
* at the same bias.
.subckt coil_octave p n l=1n f0=4e9 flow=4e9
rs p mid {6.283185*f0*l/20} ac={6.283185*flow*l/10}
ls mid n {l}
.ends coil_octave
