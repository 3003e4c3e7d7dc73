* small two-level netlist for the shared reader
.include netlist_unit.spice

.subckt pair_core vdd vss b0 tank_p tank_n
* pair, one finger an instance
XMa tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u
+ ng=1 pre_layout=0 rfmode=1
XMb tank_n tank_p s vss sg13_lv_nmos w = 7u l = 0.13u ng=1 ; spaced parameters
XMt s vtail vss vss sg13_lv_nmos w=17u l=0.5u $ tail
Ctail s vss 5f
Xbit0 vdd vss b0 tank_p tank_n unit
Vbias vtail 0 dc 0.55
.ends pair_core
