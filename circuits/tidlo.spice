* tidlo top level; tidlo_bias and tidlo_core come from their own files

.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xbias vdd vss en iref vtail vbuf tidlo_bias
Xcore vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vbuf vsst tidlo_core

* tank and filter inductors with their feed wires, 0.5 pH per drawn um of the core's
* path from the devices to the pin plus 15 pH from the core edge to the inductor
* tank pins at the rails' lower ends, 5 um of rail and tab from the pair's drain columns
Xtank ltank_p ltank_n vdd tidlo_ltank
Xfeedp tank_p ltank_p tidlo_lwire lw=18p
Xfeedn tank_n ltank_n tidlo_lwire lw=18p

* s runs 39 um down the axis on TopMetal2, x 17 um on Metal4 from the tail's drain bus
Xfilter lfilter_s lfilter_x tidlo_lfilter
Xfeeds s lfilter_s tidlo_lwire lw=35p
Xfeedx x lfilter_x tidlo_lwire lw=24p

* the tail's sources sit on the filter cap's bottom plate, so the 2f0 loop closes inside the
* core; this feed carries the tail current 19 um down that plate to the vss grid at the edge
Xfeedg vsst vss tidlo_lwire lw=10p
.ends tidlo
