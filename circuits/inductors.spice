* tidlo lumped inductor models

* tank: 190 pH differential, k 0.5, Q 12 at 24.125 GHz; with 2 x 18 pH of feed wire the tank sees 226 pH
* The coil is trimmed on the capacitance-only extraction so that code 7 reaches below
* 23.90 GHz with ss devices and bcs passives, while code 4 at vctrl 0.6 V stays near
* 24.07 GHz at tt. The wiring's estimated shift in silicon, about -0.67 %, moves every
* code down and is taken up by the bank.
.subckt tidlo_ltank p n ct
L1 p a 63.33p
R1 a ct 1.2006
R2 ct b 1.2006
L2 b n 63.33p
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
