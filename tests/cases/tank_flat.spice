* the core of tank_small.spice written flat, as an extraction writes it:
* devices renumbered, some drains and sources swapped, inner nets named by path
.subckt tidlo_core vdd vss vctrl b0 outp outn tank_p tank_n s vbuf
X0 s tank_n tank_p vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
X1 tank_p tank_n s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
X2 tank_n tank_p s vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
X3 s tank_p tank_n vss sg13_lv_nmos w=7u l=0.13u ng=1 pre_layout=0 rfmode=1
X4 vss vtail s vss sg13_lv_nmos w=17u l=0.5u ng=1 pre_layout=0
X5 tank_p tank_n cap_cmim w=5u l=5u
X6 tank_p gvp cap_cmim w=20u l=20u
X7 gvp vss vss rppd w=0.5u l=3u
X8 vctrl gvp vctrl vdd sg13_lv_pmos w=3u l=0.13u ng=1 pre_layout=0 rfmode=1
X9 tank_n gvn cap_cmim w=20u l=20u
X10 gvn vss vss rppd w=0.5u l=3u
X11 vctrl gvn vctrl vdd sg13_lv_pmos w=3u l=0.13u ng=1 pre_layout=0 rfmode=1
X12 vctrl vss cap_cmim w=18u l=18u
X13 xbit0_da tank_p cap_cmim w=2u l=2u
X14 tank_n xbit0_db cap_cmim w=2u l=2u
X15 xbit0_db xbit0_gate xbit0_da vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
X16 b0 xbit0_gate vss rppd w=0.5u l=10u
X17 xbit0_bitb xbit0_da vss rppd w=0.5u l=10u
X18 xbit0_bitb b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 pre_layout=0
X19 tank_p gbp cap_cmim w=12u l=12u
X20 gbp vbuf vss rppd w=0.5u l=8u
X21 outn gbp vss vss sg13_lv_nmos w=6u l=0.13u ng=1 pre_layout=0 rfmode=1
X22 tank_n gbn cap_cmim w=12u l=12u
X23 gbn vbuf vss rppd w=0.5u l=8u
X24 outp gbn vss vss sg13_lv_nmos w=6u l=0.13u ng=1 pre_layout=0 rfmode=1
C0 tank_p gvp 0.4f
C1 xbit0_da vss 0.2f
.ends tidlo_core
