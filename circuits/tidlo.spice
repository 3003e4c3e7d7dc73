* tidlo top level; tidlo_bias and tidlo_core come from their own files

.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xbias vdd vss en iref vtail vbuf tidlo_bias
Xcore vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vbuf vsst tidlo_core

* tank and filter inductors with their feed wires, 0.5 pH per drawn um of the core's
* path from the devices to the pin plus 15 pH from the core edge to the inductor
* tank pins 28 um from the pair's drains, s 31 um from its sources, x 17 um from the tail's drains
Xtank ltank_p ltank_n vdd tidlo_ltank
Xfeedp tank_p ltank_p tidlo_lwire lw=29p
Xfeedn tank_n ltank_n tidlo_lwire lw=29p
Xfilter lfilter_s lfilter_x tidlo_lfilter
Xfeeds s lfilter_s tidlo_lwire lw=30p
Xfeedx x lfilter_x tidlo_lwire lw=24p

* tail capacitor plate to the vss grid, strapped wide at the core edge 1.4 um under the plate
* at 48 GHz each pH here is 0.3 ohm in series with the 1.7 ohm of the tail capacitor
Xfeedg vsst vss tidlo_lwire lw=5p
.ends tidlo
