* tidlo top level; tidlo_bias and tidlo_core come from their own files
.include tidlo_core_wires.spice

.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xbias vdd vss en iref vtail vbuf tidlo_bias
Xcore vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vbuf vsst tidlo_core
Xwires vss tank_p tank_n s x outp outn tidlo_core_wires

* tank and filter inductors with their feed wires
* pins on the core edge, 30 um of rail to the tank devices, 20 to 30 um to s and x
Xtank ltank_p ltank_n vdd tidlo_ltank
Xfeedp tank_p ltank_p tidlo_lwire lw=15p
Xfeedn tank_n ltank_n tidlo_lwire lw=15p
Xfilter lfilter_s lfilter_x tidlo_lfilter
Xfeeds s lfilter_s tidlo_lwire lw=15p
Xfeedx x lfilter_x tidlo_lwire lw=10p

* tail capacitor plate to the ground pad
Xfeedg vsst vss tidlo_lwire lw=10p
.ends tidlo
