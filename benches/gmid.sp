gm/id and ft characterisation of sg13_lv_nmos and sg13_lv_pmos

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param length=0.13
.param width=10

* bias
vgs gn 0 0.6
egate gp 0 gn 0 -1
vdn dn 0 0.6
vdp dp 0 -0.6

* devices
xn dn gn 0 0 sg13_lv_nmos w={width*1u} l={length*1u} ng=1
xp dp gp 0 0 sg13_lv_pmos w={width*1u} l={length*1u} ng=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep per length
foreach length 0.13 0.25 0.5 1.0
  alterparam length=$length
  reset

  * reset drops the save list, so it is given again for each length
  save @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gds]
  save @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol]
  save @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gds]
  save @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
  dc vgs 0.2 1.2 0.01

  * the psp cgg is intrinsic only, so the overlap and fringe parts are added
  let cgg_n = @n.xn.nsg13_lv_nmos[cgg] + @n.xn.nsg13_lv_nmos[cgsol] + @n.xn.nsg13_lv_nmos[cgdol]
  let cgg_p = @n.xp.nsg13_lv_pmos[cgg] + @n.xp.nsg13_lv_pmos[cgsol] + @n.xp.nsg13_lv_pmos[cgdol]

  wrdata nmos_l{$length}.txt @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gds] cgg_n
  wrdata pmos_l{$length}.txt @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gds] cgg_p
  destroy all
end
.endc

.end
