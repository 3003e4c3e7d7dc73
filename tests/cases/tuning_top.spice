* top and inductor models for the tuning model's netlist reading
.subckt tidlo vdd vss en iref vctrl b2 b1 b0 outp outn
Xcore vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vsst tidlo_core
Xbias vdd vss en iref vtail tidlo_bias
Ctp tank_p vss 25f
Xtank ltank_p ltank_n vdd tidlo_ltank
Xfeedp tank_p ltank_p tidlo_lwire lw=20p
Xfeedn tank_n ltank_n tidlo_lwire lw={2*10p}
Xfilter s x tidlo_lfilter
Xfeedg vsst vss tidlo_lwire lw=5p
.ends tidlo

.subckt tidlo_core vdd vss vctrl b2 b1 b0 outp outn tank_p tank_n s x vtail vsst
Cfix tank_p tank_n 100f
.ends tidlo_core

.subckt tidlo_bias vdd vss en iref vtail
Rb iref vtail 1k
.ends tidlo_bias

* 2 x 50 pH at k 0.6 is 160 pH differential, 2 x 1.5 ohm
.subckt tidlo_ltank p n ct
L1 p a 50p
R1 a ct 1.5
R2 ct b 1.5
L2 b n 50p
K1 L1 L2 0.6
.ends tidlo_ltank

.subckt tidlo_lfilter a b
L1 a m {lf}
R1 m b {lf*4e9}
.param lf=100p
.ends tidlo_lfilter

.subckt tidlo_lwire a b
L1 a m {lw}
R1 m b {lw*5e9}
.param lw=15p
.ends tidlo_lwire
