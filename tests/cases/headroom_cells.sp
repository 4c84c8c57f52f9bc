* Cells for the netlist reader tests
.global vbias

.subckt amp in out vdd
XQ1 col in emit 0 npn13G2
+ Nx=1
* a comment between continuation lines
+ le=0.9u
xm1 out VBIAS col 0 sg13_lv_nmos w={2*wunit} l=0.13u ng=2 $ cascode
r1 emit 0 {rdeg} ; degeneration
.ends amp

.subckt core RF_IN RF_OUT VDD
xa rf_in mid vdd amp
xb mid rf_out vdd
+ amp
xr mid 0 sub rppd w=0.5u l=2u
c1 rf_out vdd 10f
.ends

.subckt top a b vdd gnd params: wunit=1u rdeg=50
xcore a b vdd core
xcp a gnd cap_cmim w = 10u l = 10u
.ends
