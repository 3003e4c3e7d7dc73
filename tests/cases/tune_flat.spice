* flat extracted core, one device a finger, inner nets named after the schematic's
.subckt core vdd vss vctrl b0 outp tank_p tank_n vtail
X0 tank_p tank_n s vss sg13_lv_nmos w=10u l=0.13u ng=1 pre_layout=0 rfmode=1
X1 tank_p tank_n s vss sg13_lv_nmos w=10u l=0.13u ng=1 pre_layout=0 rfmode=1
X2 tank_n tank_p s vss sg13_lv_nmos w=10u l=0.13u ng=1 pre_layout=0 rfmode=1
X3 s vtail vss vss sg13_lv_nmos w=10u l=0.5u ng=1 pre_layout=0
X4 tank_p xunit_da cap_cmim w=2.7u l=2.7u
X5 xunit_da xunit_gate tank_n vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
X6 xunit_da xunit_gate tank_n vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0 rfmode=1
X7 b0 xunit_gate vss rppd w=0.5u l=10u
X8 xunit_bitb b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 pre_layout=0
+ as=0.1p ad=0.1p
C0 xunit_da vss 1.2f
C1 tank_p tank_n 3.4f
.ends core
