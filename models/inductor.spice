* spiral inductor, series loss R = 2 pi 6.85 GHz l / 10 (Q = 10 at 6.85 GHz), constant with frequency and temperature
.subckt inductor a b sub l=1n cwind=0 csub=0
* tc1=0 tc2=0 hold R over temperature, while its noise follows the circuit temperature
rq a loss {2*3.141592653589793*6.85e9*l/10} tc1=0 tc2=0
lq loss b {l}
* a zero capacitance is left out with .if rather than written as 0 F
.if (cwind > 0)
cw a b {cwind}
.endif
.if (csub > 0)
csa a sub {csub}
csb b sub {csub}
.endif
.ends inductor
