* a .meas that finds no crossing: ngspice exits 0 and says so on stderr alone
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.meas tran late when v(b)=2 rise=1
.meas tran early when v(b)=0.5 rise=1
.end
