* tidlo lumped inductor models

* tank: 220 pH differential, k 0.5, Q 12 at 24.125 GHz
.subckt tidlo_ltank p n ct
L1 p a 73.3p
R1 a ct 1.39
R2 ct b 1.39
L2 b n 73.3p
K1 L1 L2 0.5
.ends tidlo_ltank

* filter: Q 8 at 48.25 GHz
.subckt tidlo_lfilter a b
L1 a m {lf}
R1 m b {lf*3.032e11/8}
.param lf=200p
.ends tidlo_lfilter
