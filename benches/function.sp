* Opatrak function: trains of leading, lagging and no phase error on the loop filter
.param vpos=0.5
.param sel=0
.param phase=1n width=1n
.csparam phase={phase}
.include ../cells/opatrak.spice
.include load.inc

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
RREF vdd iref 10meg

* CURRENT SELECT
VSEL selsource 0 {sel * vdd}
RSEL selsource sel 1k

* PHASE DETECTOR PULSES
* Windows of 80 ns, each four 100 MHz cycles and 40 ns without pulses: no phase error,
* leading by phase, none, lagging by phase, none. The shorter pulse is width wide at
* 50 %, and both pulses of a cycle end together at 4 ns into it, as the detector's reset
* does. A train's charge depends on the train before it, by up to 1 % of that train's
* charge at ss_cold, so each signed train follows one of no error (design notes, "A
* train's charge depends on the train before it").
VLONG long 0 pulse(0 1 {4n - width - phase - 50p} 100p 100p {width + phase - 100p} 10n)
VSHORT short 0 pulse(0 1 {4n - width - 50p} 100p 100p {width - 100p} 10n)
VZERO zero 0 pulse(0 1 0 1p 1p 40n 160n)
VLEAD lead 0 pulse(0 1 80n 1p 1p 40n 320n)
VLAG lag 0 pulse(0 1 240n 1p 1p 40n 320n)
BUP upsource 0 V = {vdd} * (v(lead) * v(long) + (v(zero) + v(lag)) * v(short))
BDN dnsource 0 V = {vdd} * ((v(lead) + v(zero)) * v(short) + v(lag) * v(long))
RUP upsource up 1k
RDN dnsource dn 1k

XDUT vdd 0 iref up dn sel out opatrak
VSENSE out load 0
.ic v(out)={0.5+vpos*(vdd-1)} v(filter)={0.5+vpos*(vdd-1)}

* FILTER RESTORED IN EACH TAIL
* The filter capacitor is switched to the set point from 40 ns to 70 ns of each 80 ns
* window, so that OUT ends every window where it began. Otherwise the charge left on the
* pump's own output capacitance counts as lost, 1.8 % of the gain for 200 fF.
VSET setpoint 0 {0.5+vpos*(vdd-1)}
VRESTORE restore 0 pulse(0 1 40n 1p 1p 30n 80n)
SRESTORE filter setpoint restore 0 restoring
.model restoring sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save i(vsense)
shell rm -f function.dat function.par

* Gear integration, since the trapezoidal rule rings from point to point on the filter
* nodes and on OUT's current, by up to 1 % of the sensed current. reltol 1e-6, since at
* 1e-4 the narrow-pulse gain still read 2 to 3 uA off a converged run (design notes,
* bench tolerance). Steps of 100 ps at most, as in the charge bench.
option method=gear reltol=1e-6
* The first window is not measured. Taken from the operating point, a first train read
* up to 1.4 uA off the trains after it.
tran 10p 401n 0 100p
let current = i(vsense)
wrdata function.dat current
echo "start = 80e-9" > function.par
echo "window = 80e-9" >> function.par
echo "cycles = 4" >> function.par
echo "windows = 4" >> function.par
echo "phase_1 = $&phase" >> function.par
echo "phase_2 = 0" >> function.par
echo "phase_3 = -$&phase" >> function.par
echo "phase_4 = 0" >> function.par
.endc
.end
