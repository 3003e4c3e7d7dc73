* bank unit for the shared reader
.subckt unit vdd vss bit tank_p tank_n
XCa tank_p da cap_cmim w=1.9u l=1.9u
XCb tank_n db cap_cmim w={1.9u} l='1.9u'
XMsw da gate db vss sg13_lv_nmos w=4u l=0.13u
XRg bit gate vss rppd w=0.5u l=10u
.ends unit
