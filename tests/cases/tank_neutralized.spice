* the small core with its buffers neutralized, gate to the other side's drain
.subckt tidlo_core vdd vss vctrl b0 outp outn tank_p tank_n s vbuf
* pair, two fingers a side; XMb2 is written source first
XMa1 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u
+ ng=1 pre_layout=0 rfmode=1
XMa2 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMb1 tank_n tank_p s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMb2 s tank_p tank_n vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMt s vtail vss vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XCfix tank_p tank_n cap_cmim w=5u l=5u

* varactors
XCvp tank_p gvp cap_cmim w=20u l=20u
XRvp gvp vss vss rppd w=0.5u l=3u
XMvp1 vctrl gvp vctrl vdd sg13_lv_pmos w=3u l=0.13u ng=1 pre_layout=0 rfmode=1
XCvn tank_n gvn cap_cmim w=20u l=20u
XRvn gvn vss vss rppd w=0.5u l=3u
XMvn1 vctrl gvn vctrl vdd sg13_lv_pmos w=3u l=0.13u ng=1 pre_layout=0 rfmode=1
XCvc vctrl vss cap_cmim w=18u l=18u

* bank and buffers
Xbit0 vdd vss b0 tank_p tank_n tidlo_unit
XCbp tank_p gbp cap_cmim w=12u l=12u
XRbp gbp vbuf vss rppd w=0.5u l=8u
XMbp1 outn gbp vss vss sg13_lv_nmos w=6u l=0.13u ng=1 pre_layout=0 rfmode=1
XCbn tank_n gbn cap_cmim w=12u l=12u
XRbn gbn vbuf vss rppd w=0.5u l=8u
XMbn1 outp gbn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 pre_layout=0 rfmode=1
XCnp outp gbp cap_cmim w=3u l=3u
XCnn outn gbn cap_cmim w=3u l=3u
.ends tidlo_core

.subckt tidlo_unit vdd vss bit tank_p tank_n
XCa tank_p da cap_cmim w=2u l=2u
XCb tank_n db cap_cmim w=2u l=2u
XMsw da gate db vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XRg bit gate vss rppd w=0.5u l=10u
XRa bitb da vss rppd w=0.5u l=10u
XMin bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 pre_layout=0
.ends tidlo_unit
