* filter-off edit case; the core pins reach nets of other names
.subckt tidlo_core vdd vss tank_p tank_n s x vsst
R1 tank_p s 100
R2 tank_n s 100
R3 s x 10
C1 x vsst 2p
.ends tidlo_core

.subckt tidlo vdd vss en outp outn
Xcore vdd vss tank_p tank_n
+ common tail plate tidlo_core
Xtank tank_p tank_n vdd tidlo_ltank

* filter inductor and its feed wires
Xfilter lf_s lf_x tidlo_lfilter
Xfeeds common lf_s tidlo_lwire lw=15p
Xfeedx tail lf_x tidlo_lwire lw=10p

* tail capacitor plate to ground
Xfeedg plate vss tidlo_lwire lw=10p
.ends tidlo
