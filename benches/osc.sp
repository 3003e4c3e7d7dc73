tidlo oscillator at code 4 and vctrl 0.6 V
.include circuits/tidlo.spice

* supply and reference
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref 250u
rref refsup iref 100k

* enable at 2 ns, code 4, vctrl 0.6 V
ven enin 0 pwl(0 0 2n 0 2.05n {vdd})
ren enin en 1k
vb2 b2in 0 {vdd}
vb1 b1in 0 0
vb0 b0in 0 0
rb2 b2in b2 1k
rb1 b1in b1 1k
rb0 b0in b0 1k
vvc vcin 0 0.6
rvc vcin vctrl 100

xdut vdd 0 en iref vctrl b2 b1 b0 outp outn tidlo

* loads: 50 ohm pull-ups and pads
rlp vdd outp 50
rln vdd outn 50
cpp outp 0 50f
cpn outn 0 50f

* tank thermal noise for start-up, seeded by the run
.param noise_scale=1
inoise 0 xdut.tank_p dc 0 trrandom(2 10p 0 {1.7u*noise_scale} 0)

* trapezoidal integration: away from 27 C, gear's error estimate on the NQS nodes of
* the open bank switches cuts the time step about fourfold, even with the circuit idle
.options method=trap reltol=1e-4 klu
.control
* the coil's series resistors carry the tail current from the centre tap
save v(xdut.tank_p) v(xdut.tank_n) v(outp) v(outn) i(vdd) i(vrefsup) v(xdut.x)
save @r.xdut.xtank.r1[i] @r.xdut.xtank.r2[i]
tran 0.4p 30n 0 0.4p
set filetype=binary
write osc.raw

* the noise current would swamp the disabled supply current
alterparam noise_scale=0
reset
alter ven pwl=[ 0 0 1 0 ]
tran 10p 4n
write osc_off.raw i(vdd)
.endc
.end
