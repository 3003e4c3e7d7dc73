* small core and top for the tank bench's netlist edits
.subckt tidlo_core vdd vss b0 tank_p tank_n s vtail
* pair
XMa tank_p tank_n s vss sg13_lv_nmos w=10u l=0.13u
+ ng=2 rfmode=1
XMb tank_n tank_p s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMt s vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=10
XCfix tank_p tank_n cap_cmim w=5u l=5u
Xbit0 vdd vss b0 tank_p tank_n tidlo_unit
.ends tidlo_core

.subckt tidlo_unit vdd vss bit tank_p tank_n
XCa tank_p da cap_cmim w=2u l=2u
XCb tank_n db cap_cmim w=2u l=2u
XMsw da bit db vss sg13_lv_nmos w=4u l=0.13u rfmode=1
.ends tidlo_unit

.subckt tidlo vdd vss b0 vtail
Xcore vdd vss b0 tank_p tank_n s vtail tidlo_core
Xtank coil_p coil_n vdd tidlo_ltank
Xfeedp tank_p coil_p tidlo_lwire lw=15p
Xfeedn coil_n tank_n tidlo_lwire lw=15p
Xfilter s vss tidlo_lfilter
.ends tidlo
