* estimated wire loads of the undrawn core
.subckt tidlo_core_wires vss tank_p tank_n s x outp outn
Ctp tank_p vss 25f
Ctn tank_n vss 25f
Cs s vss 5f
Cx x vss 5f
Cop outp vss 10f
Con outn vss 10f
.ends tidlo_core_wires
