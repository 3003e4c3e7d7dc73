* top for the tank bench's netlist edits
.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xcore vdd vss vctrl b0 outp outn tank_p tank_n s vbuf tidlo_core
Ctp tank_p vss 25f
Xtank coil_p coil_n vdd tidlo_ltank
Xfeedp tank_p coil_p tidlo_lwire lw=15p
Xfeedn coil_n tank_n tidlo_lwire lw=15p
Xfilter s vss tidlo_lfilter
Xbufbias vdd vbuf vss rppd w=0.5u l=20u
.ends tidlo
