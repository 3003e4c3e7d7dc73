* core whose tank devices are not cross-coupled
.subckt tidlo_core vdd vss b0 tank_p tank_n s
XMa tank_p vdd s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMb tank_n vdd s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XCfix tank_p tank_n cap_cmim w=5u l=5u
.ends tidlo_core

.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xcore vdd vss b0 tank_p tank_n s tidlo_core
Xtank tank_p tank_n vdd tidlo_ltank
.ends tidlo
