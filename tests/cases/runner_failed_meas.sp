* a meas in the control block that finds no crossing, beside one that does
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran early when v(b)=0.5 rise=1
meas tran late when v(b)=2 rise=1
.endc
.end
