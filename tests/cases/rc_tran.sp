rc step for the raw reader
v1 a 0 pulse(0 1 0 1n 1n 5u 10u)
r1 a b 1k
c1 b 0 1n
.control
tran 10n 2u
write rc_tran.raw v(b) i(v1)
.endc
.end
