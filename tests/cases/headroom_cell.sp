headroom synthetic cell
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ

* The clamp is an NMOS whose kit element is named Nsg13_lv_pmos, and it is
* not checked. The gnd port reaches the listing as node 0.
.subckt cell in out vdd gnd
xq1 c1 in e1 0 npn13G2 Nx=1
xq2 c2 in e2 0 npn13G2 Nx=1
xn1 d1 g1 0 0 sg13_lv_nmos w=1u l=0.13u
xn2 d2 g2 0 0 sg13_lv_nmos w=1u l=0.13u
xoff d3 g3 gnd 0 sg13_lv_nmos w=1u l=0.13u
xp1 d4 g4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xclamp vdd 0 nmoscl_2
rl out vdd 1k
.ends

xdut in out vdd 0 cell
.end
