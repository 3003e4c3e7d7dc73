.subckt tidlo_core vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vbuf vsst

* cross-coupled pair, four 7 um fingers a side
* 7 um fingers gave the least rfmode=1 loss at 24 GHz; 28 um keeps vgs low enough for the tail at slow_hot
XMp1 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMp2 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMp3 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMp4 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMn1 tank_n tank_p s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMn2 tank_n tank_p s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMn3 tank_n tank_p s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMn4 tank_n tank_p s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1

* tail, 12 fingers of 17 um, 12 reference fingers (3.0 mA), sources on the filter cap's plate (vsst)
* near the most current that keeps the largest terminal voltage within 1.6 V at fast_cold and
* with ff devices and wcs passives; fewer, wider fingers keep the device count low
XMt1 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt2 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt3 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt4 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt5 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt6 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt7 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt8 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt9 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt10 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt11 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
XMt12 x vtail vsst vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0

* 2f0 filter capacitor, 3 ohm at 48 GHz
XCt x vsst cap_cmim w=36u l=36u

* varactors: gate held at vss, channel at vctrl, well at vdd
* coupling caps 5x the varactor's largest capacitance
XCvp tank_p gvp cap_cmim w=17u l=17u
XCvn tank_n gvn cap_cmim w=17u l=17u

* gate bias, about 4.7 kohm; 3 um (1.6 kohm) took 0.21 mS of the tank at slow_hot
XRvp gvp vss vss rppd w=0.5u l=9u
XRvn gvn vss vss rppd w=0.5u l=9u
XMvp1 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp2 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp3 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp4 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp5 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp6 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp7 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp8 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp9 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp10 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp11 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp12 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp13 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp14 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp15 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvp16 vctrl gvp vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn1 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn2 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn3 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn4 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn5 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn6 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn7 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn8 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn9 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn10 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn11 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn12 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn13 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn14 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn15 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XMvn16 vctrl gvn vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
XCvc vctrl vss cap_cmim w=18u l=18u

* fixed tank capacitance, differential, 0.1 um of side moves the frequency by about 40 MHz
* The drawing's top-plate strip sets 1.64 um as its smallest side, so it cannot take back the
* 320 MHz of the 7 um buffer fingers; code 4 at vctrl 0.6 V runs at 23.79 GHz at tt.
XCfix tank_p tank_n cap_cmim w=1.65u l=1.65u

* bank, 4:2:1, the MSB's four units with three switch fingers
Xbit0 vdd vss b0 tank_p tank_n tidlo_bank_unit
Xbit1a vdd vss b1 tank_p tank_n tidlo_bank_unit
Xbit1b vdd vss b1 tank_p tank_n tidlo_bank_unit
Xbit2a vdd vss b2 tank_p tank_n tidlo_bank_msb
Xbit2b vdd vss b2 tank_p tank_n tidlo_bank_msb
Xbit2c vdd vss b2 tank_p tank_n tidlo_bank_msb
Xbit2d vdd vss b2 tank_p tank_n tidlo_bank_msb

* output buffers, 8.7 mA a side from vbuf
* the coupling cap passes about 0.8 of the tank swing to the gate, scaled with the finger width
XCbp tank_p gbp cap_cmim w=15.1u l=15.1u
XCbn tank_n gbn cap_cmim w=15.1u l=15.1u

* about 6 kohm, so that the bias costs the gate little conductance
XRbp gbp vbuf vss rppd w=0.5u l=12u
XRbn gbn vbuf vss rppd w=0.5u l=12u

* neutralization, each gate to the other side's drain through about its own Cgd, scaled with the finger width
* Without it, the drain swing that Cgd feeds back from the capacitive pad load takes twice
* the tank conductance of the gate itself and the slow_hot swing falls below 0.2 V.
XCnp outp gbp cap_cmim w=3.45u l=3.45u
XCnn outn gbn cap_cmim w=3.45u l=3.45u

* eight 7 um fingers a side
* 7 um gave 0.2 dB more output at slow_hot than 6 um at the same current, at the cost of
* about 320 MHz of tank frequency; 5.3 um fingers with a 20 um coupling cap gave none.
XMbp1 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp2 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp3 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp4 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp5 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp6 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp7 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbp8 outn gbp vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn1 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn2 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn3 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn4 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn5 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn6 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn7 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
XMbn8 outp gbn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
.ends tidlo_core

* one LSB: cmim, switch, cmim
.subckt tidlo_bank_unit vdd vss bit tank_p tank_n
* 2.75 um caps give the step that brings code 7 into the band with ss devices and bcs
* passives while code 4 at vctrl 0.6 V stays above 24.00 GHz at tt
XCa tank_p da cap_cmim w=2.75u l=2.75u
XCb tank_n db cap_cmim w=2.75u l=2.75u

* switch on-resistance scaled with the caps, two 6.1 um fingers
XMsw1 da gate db vss sg13_lv_nmos w=6.1u l=0.13u ng=1 pre_layout=0 rfmode=1
XMsw2 da gate db vss sg13_lv_nmos w=6.1u l=0.13u ng=1 pre_layout=0 rfmode=1
XRg bit gate vss rppd w=0.5u l=10u

* The bias resistors load an open unit about as much as a closed switch loads a closed one,
* so the swing at fast_cold no longer peaks at code 0 and the tail can carry more current.
XRa bitb da vss rppd w=0.5u l=5u
XRb bitb db vss rppd w=0.5u l=5u

* open switches get vdd on drain and source
XMip bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 pre_layout=0
XMin bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 pre_layout=0
.ends tidlo_bank_unit

* one MSB unit, the LSB unit with a three-finger switch
.subckt tidlo_bank_msb vdd vss bit tank_p tank_n
XCa tank_p da cap_cmim w=2.75u l=2.75u
XCb tank_n db cap_cmim w=2.75u l=2.75u

* The MSB units are closed at codes 4 to 7, which reach the band with ss devices and bcs
* passives, so a third finger cuts their on-resistance there. Its off capacitance lowers
* codes 0 to 3 only.
XMsw1 da gate db vss sg13_lv_nmos w=6.1u l=0.13u ng=1 pre_layout=0 rfmode=1
XMsw2 da gate db vss sg13_lv_nmos w=6.1u l=0.13u ng=1 pre_layout=0 rfmode=1
XMsw3 da gate db vss sg13_lv_nmos w=6.1u l=0.13u ng=1 pre_layout=0 rfmode=1
XRg bit gate vss rppd w=0.5u l=10u
XRa bitb da vss rppd w=0.5u l=5u
XRb bitb db vss rppd w=0.5u l=5u

XMip bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 pre_layout=0
XMin bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 pre_layout=0
.ends tidlo_bank_msb
