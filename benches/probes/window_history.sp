* Opatrak window history: the function bench's trains in an order that puts each sign of phase error after each other sign
.param vpos=0.5
.param sel=0
.param phase=100p width=300p
.include ../../cells/opatrak.spice
.include ../load.inc

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
RREF vdd iref 10meg

* CURRENT SELECT
VSEL selsource 0 {sel * vdd}
RSEL selsource sel 1k

* PHASE DETECTOR PULSES
* Windows of 80 ns, each four 100 MHz cycles and a 40 ns tail, in the order
* zero lead zero lag zero lead lag lead lag zero
VLONG long 0 pulse(0 1 {4n - width - phase - 50p} 100p 100p {width + phase - 100p} 10n)
VSHORT short 0 pulse(0 1 {4n - width - 50p} 100p 100p {width - 100p} 10n)
VLEAD lead 0 pwl(0 0 80n 0 80.001n 1 120n 1 120.001n 0 400n 0 400.001n 1 440n 1 440.001n 0 560n 0 560.001n 1 600n 1 600.001n 0)
VLAG lag 0 pwl(0 0 240n 0 240.001n 1 280n 1 280.001n 0 480n 0 480.001n 1 520n 1 520.001n 0 640n 0 640.001n 1 680n 1 680.001n 0)
VZERO zero 0 pwl(0 0 0.001n 1 40n 1 40.001n 0 160n 0 160.001n 1 200n 1 200.001n 0 320n 0 320.001n 1 360n 1 360.001n 0 720n 0 720.001n 1 760n 1 760.001n 0)
BUP upsource 0 V = {vdd} * (v(lead) * v(long) + (v(lag) + v(zero)) * v(short))
BDN dnsource 0 V = {vdd} * ((v(lead) + v(zero)) * v(short) + v(lag) * v(long))
RUP upsource up 1k
RDN dnsource dn 1k

XDUT vdd 0 iref up dn sel out opatrak
VSENSE out load 0
.ic v(out)={0.5+vpos*(vdd-1)} v(filter)={0.5+vpos*(vdd-1)}

* FILTER RESTORED IN EACH TAIL
VSET setpoint 0 {0.5+vpos*(vdd-1)}
VRESTORE restore 0 pulse(0 1 40n 1p 1p 30n 80n)
SRESTORE filter setpoint restore 0 restoring
.model restoring sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save i(vsense)
shell rm -f history.dat
option method=gear reltol=1e-6
tran 10p 801n 0 20p
let current = i(vsense)
wrdata history.dat current
.endc
.end
