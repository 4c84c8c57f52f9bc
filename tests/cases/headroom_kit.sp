headroom naming check
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ

.subckt stage in out vdd bias
xq1 out in emit 0 npn13G2 Nx=1
xm1 emit bias 0 0 sg13_lv_nmos w=2u l=0.13u
rl vdd out 2k
.ends

.subckt wrap rf_in rf_out vdd bias
xcore rf_in rf_out vdd bias stage
.ends

vdd vdd 0 1.5
vin in 0 dc 1.2 sin(1.2 0.02 4g)
vb bias 0 0.6
xdut in out vdd bias wrap
* SAVES

.control
set num_threads=1
set filetype=ascii
tran 5p 1n
write headroom_hi.raw
.endc
.end
