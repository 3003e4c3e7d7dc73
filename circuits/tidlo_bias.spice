.subckt tidlo_bias vdd vss en iref vtail vbuf

* enable
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference diode, one tail finger; long L for matching and low flicker noise
* drawn as the tail's finger, since 2 um fingers set 1.47 times less current than 17 um ones
XMref iref iref vss vss sg13_lv_nmos w=17u l=0.5u ng=1
XMoff iref enb vss vss sg13_lv_nmos w=2u l=0.13u

* gate filter, about 1 kohm into the tail gate
XRf iref vtail vss rppd w=0.5u l=2u
XCf vtail vss cap_cmim w=10u l=10u
XMpdt vtail enb vss vss sg13_lv_nmos w=1u l=0.13u

* buffer bias: copy of the reference, 1:4 pmos mirror, one buffer finger as the diode
* the replica is exactly a buffer finger at 1 mA, so the stage draws 8.7 mA a side within 15 %
* over the corners; a 1.25 um replica had set 4.2 to 6.9 mA
* the mirror is wide so that it stays saturated with vbuf at 0.94 V, 0.2 V below vdd at the slow
* corners, and short so that its 400 um2 of gate settles within the start-up
XMcopy pd iref vss vss sg13_lv_nmos w=17u l=0.5u ng=1
XMpd pd pd vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XMpm1 vbuf pd vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XMpm2 vbuf pd vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XMpm3 vbuf pd vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XMpm4 vbuf pd vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
XMpu pd en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrep vbuf vbuf vss vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0
XMpdb vbuf enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends tidlo_bias
