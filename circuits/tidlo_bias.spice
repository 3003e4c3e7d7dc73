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

* buffer bias: copy of the reference into a pmos mirror and a 1/24 buffer replica
XMcopy pd iref vss vss sg13_lv_nmos w=17u l=0.5u ng=1
XMpd pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMpm vbuf pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMpu pd en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrep vbuf vbuf vss vss sg13_lv_nmos w=1.25u l=0.13u
XMpdb vbuf enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends tidlo_bias
