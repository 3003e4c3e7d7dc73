* small oscillator for the tune device parser
.subckt top vdd vss en vctrl b0 outp
Xbias vdd vss en vtail top_bias
Xcore vdd vss vctrl b0 outp tank_p tank_n vtail core
Ltank tank_p tank_n 200p
.ends top

.subckt core vdd vss vctrl b0 outp tank_p tank_n vtail
XMp1 tank_p tank_n s vss sg13_lv_nmos w=20u l=0.13u ng=4
XMp2 tank_n tank_p s vss sg13_lv_nmos
+ w=20u l=0.13u ng=4
XMt s vtail 0 vss sg13_lv_nmos w=100u l=0.5u ng=50
XCv tank_p gv cap_cmim w=8u l=8u
XMv vctrl gv vctrl vdd sg13_lv_pmos w=48u l=0.13u ; varactor
Xunit vdd vss b0 tank_p tank_n unit
XMb outp tank_p vss vss sg13_lv_nmos w=24u l=0.13u $ buffer
.ends core

.subckt unit vdd vss bit tank_p tank_n params: wsw=8u
XCa tank_p da cap_cmim w=2.7u l=2.7u
XMsw da gate tank_n vss sg13_lv_nmos w=8u l=0.13u
XRg bit gate vss rppd w=0.5u l=10u
XMip bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends unit
