* bank unit whose switch lost its bulk terminal
.subckt unit vdd vss bit tank_p tank_n
XCa tank_p da cap_cmim w=2.7u l=2.7u
XMsw da gate tank_n sg13_lv_nmos w=8u l=0.13u
.ends unit
