* tidlo lumped inductor models

* tank: 185 pH differential, k 0.5, Q 12 at 24.125 GHz; with 2 x 23 pH of feed wire the tank sees 231 pH
* The coil is lowered for the drawn core's wiring capacitance, so that code 4 at vctrl 0.6 V sits
* above 24.035 GHz by the estimated shift of the rail inductance, which the extraction does not see.
.subckt tidlo_ltank p n ct
L1 p a 61.67p
R1 a ct 1.169
R2 ct b 1.169
L2 b n 61.67p
K1 L1 L2 0.5
.ends tidlo_ltank

* filter: Q 8 at 48.25 GHz; 150 pH plus 54 pH of feed wire resonates the common source at 2f0
.subckt tidlo_lfilter a b
L1 a m {lf}
R1 m b {lf*3.032e11/8}
.param lf=150p
.ends tidlo_lfilter

* feed wire between a core pin and its inductor, top metal at about 0.5 pH/um
.subckt tidlo_lwire a b
L1 a m {lw}
R1 m b {lw*4e9}
.param lw=15p
.ends tidlo_lwire
