* tidlo top level; tidlo_bias and tidlo_core come from their own files
.include tidlo_core_wires.spice

.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xbias vdd vss en iref vtail vbuf tidlo_bias
Xcore vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vbuf vss tidlo_core
Xtank tank_p tank_n vdd tidlo_ltank
Xfilter s x tidlo_lfilter
Xwires vss tank_p tank_n s x outp outn tidlo_core_wires
.ends tidlo
