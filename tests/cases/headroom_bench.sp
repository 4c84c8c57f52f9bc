netlist reader test bench
.lib cornerMOSlv.lib mos_tt
.include headroom_cells.sp

vsup supply 0 1.2
xdut in out supply 0 top wunit=2u
xother in 0 supply 0 top

.control
xfake a b c top
tran 1p 1n
.endc
.end
