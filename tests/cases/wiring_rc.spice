* small core in the form of a resistance extraction, for the wiring loss bench
.subckt tidlo_core vdd vss vctrl b0 outp outn tank_p tank_n s vbuf
* pair on pieces of the tank nets; X2 is written source first
X1 tank_p__label1xt0 tank_n__label2xt0 s__label3xt0 vss__label4xt0 sg13_lv_nmos w=7u l=0.13u pre_layout=0 rfmode=1
X2 s__label3xt1 tank_p__label1xt1 tank_n__label2xt1 vss__label4xt1 sg13_lv_nmos w=7u l=0.13u pre_layout=0 rfmode=1
X3 s__label3xt0 vtail vss vss sg13_lv_nmos w=17u l=0.5u pre_layout=0

* varactor caps and bias resistors
X4 tank_p__label1xt2 gvp__a_10_20t2 cap_cmim w=20u l=20u
X5 gvp__a_10_20t2 vss__label4xt0 vss rppd w=0.5u l=3u b=0
X6 tank_n__label2xt2 gvn cap_cmim w=20u l=20u
X7 gvn vss__label4xt1 vss rppd w=0.5u l=3u b=0

* bank unit
X8 tank_p__label1xt3 xbit0_da__label5xt0 cap_cmim w=2u l=2u
X9 xbit0_da__label5xt1 xbit0_gate xbit0_db__label6xt0 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X10 tank_n__label2xt3 xbit0_db cap_cmim w=2u l=2u
X11 b0 xbit0_gate vss rppd w=0.5u l=10u b=0

* wiring
Rw0 tank_p tank_p__label1xt0 0.5
Rw1 tank_p tank_p__label1xt1 0.6
Rw2 tank_p__label1xt1 tank_p__label1xt2 1.5
Rw3 tank_p__label1xt2 tank_p__label1xt3 2
Rw4 tank_n tank_n__label2xt0 0.5
Rw5 tank_n tank_n__label2xt1 0.6
Rw6 tank_n__label2xt1 tank_n__label2xt2 1.5
Rw7 tank_n__label2xt2 tank_n__label2xt3 2
Rw8 s__label3xt0 s__label3xt1 3
Rw9 s s__label3xt0 1.2
Rw10 vss vss__label4xt0 1
Rw11 vss vss__label4xt1 1
Rw12 gvp gvp__a_10_20t2 4
Rw13 xbit0_da xbit0_da__label5xt0 5
Rw14 xbit0_da__label5xt0 xbit0_da__label5xt1 5
Rw15 xbit0_db xbit0_db__label6xt0 7
Rfloat0 net_1_2 0 1e15
Cw0 tank_p__label1xt0 vss__label4xt0 2e-15
Cw1 tank_p__label1xt2 vss 3e-15
Cw2 tank_p__label1xt1 tank_n__label2xt1 1.5e-15
Cw3 tank_n__label2xt0 net_1_2 0.5e-15
Cw4 gvp__a_10_20t2 tank_n__label2xt2 0.25e-15
Cw5 s__label3xt1 vss 4e-15
.ends tidlo_core
