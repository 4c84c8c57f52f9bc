* coil: lumped spiral model, kept outside the drawn core

* In-band coil. The series R gives Q = 20 at f0 and the parallel R gives
* Q = 20 at f0, so together Q is 10 at f0. f0 sits at the band's
* geometric centre, which holds Q at 9.74 at both edges (with f0 at 4 GHz
* it falls to 9.68 at 3.1 GHz).
.subckt coil p n l=1n f0=3.9e9
rs p mid {6.283185*f0*l/20}
ls mid n {l}
rp p n {20*6.283185*f0*l}
.ends coil

* Stability coil for the octave starting at flow. Only the AC value of
* the series R changes, to Q = 10 at flow, and there is no parallel R.
* The DC value is the in-band coil's rs in parallel with rp, so that
* every octave runs at the bias of the real circuit.
.subckt coil_octave p n l=1n f0=3.9e9 flow=3.9e9
rs p mid {6.283185*f0*l/20*400/401} ac={6.283185*flow*l/10}
ls mid n {l}
.ends coil_octave
