.subckt tidlo_core vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vbuf vsst

* cross-coupled pair
* 7 um fingers gave the least rfmode=1 loss at 24 GHz; 28 um keeps vgs low enough for the tail at slow_hot
XMp1 tank_p tank_n s vss sg13_lv_nmos w=28u l=0.13u ng=4 rfmode=1
XMp2 tank_n tank_p s vss sg13_lv_nmos w=28u l=0.13u ng=4 rfmode=1

* tail, 25 reference units, 6.25 mA; wide units stay saturated at 0.25 V when hot
XMt x vtail vss vss sg13_lv_nmos w=400u l=0.5u ng=200

* 2f0 filter capacitor, 3 ohm at 48 GHz
XCt x vsst cap_cmim w=36u l=36u

* varactors: gate held at vss, channel at vctrl, well at vdd
XCvp tank_p gvp cap_cmim w=8u l=8u
XCvn tank_n gvn cap_cmim w=8u l=8u
XRvp gvp vss vss rppd w=0.5u l=3u
XRvn gvn vss vss rppd w=0.5u l=3u
XMvp vctrl gvp vctrl vdd sg13_lv_pmos w=48u l=0.13u ng=16 rfmode=1
XMvn vctrl gvn vctrl vdd sg13_lv_pmos w=48u l=0.13u ng=16 rfmode=1
XCvc vctrl vss cap_cmim w=18u l=18u

* fixed tank capacitance, differential, trims code 4 to the band centre
XCfix tank_p tank_n cap_cmim w=4.78u l=4.78u

* bank, 4:2:1
Xbit0 vdd vss b0 tank_p tank_n tidlo_bank_unit
Xbit1a vdd vss b1 tank_p tank_n tidlo_bank_unit
Xbit1b vdd vss b1 tank_p tank_n tidlo_bank_unit
Xbit2a vdd vss b2 tank_p tank_n tidlo_bank_unit
Xbit2b vdd vss b2 tank_p tank_n tidlo_bank_unit
Xbit2c vdd vss b2 tank_p tank_n tidlo_bank_unit
Xbit2d vdd vss b2 tank_p tank_n tidlo_bank_unit

* output buffers, 6 mA each from vbuf
* the coupling cap is 5x the buffer's gate so that most of the tank swing reaches it
XCbp tank_p gbp cap_cmim w=12u l=12u
XCbn tank_n gbn cap_cmim w=12u l=12u
XRbp gbp vbuf vss rppd w=0.5u l=8u
XRbn gbn vbuf vss rppd w=0.5u l=8u
XMbp outn gbp vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
XMbn outp gbn vss vss sg13_lv_nmos w=30u l=0.13u ng=5 rfmode=1
.ends tidlo_core

* one LSB: cmim, switch, cmim, about 11 fF per side when on
.subckt tidlo_bank_unit vdd vss bit tank_p tank_n
XCa tank_p da cap_cmim w=2.7u l=2.7u
XCb tank_n db cap_cmim w=2.7u l=2.7u

* 16 um switch: its on-resistance was the largest bank loss at 8 um
XMsw da gate db vss sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1
XRg bit gate vss rppd w=0.5u l=10u
XRa bitb da vss rppd w=0.5u l=10u
XRb bitb db vss rppd w=0.5u l=10u

* open switches get vdd on drain and source
XMip bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMin bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tidlo_bank_unit
