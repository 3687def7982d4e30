* Opatrak charge: equal UP and DN pulses on the loop filter
.param vpos=0.5
.param sel=0
.param width=1n period=10n
.param settle=4 cycles=4
.csparam period={period}
.csparam start={settle * period}
.csparam cycles={cycles}
.csparam stoptime={(settle + cycles) * period + 3n}
.include ../cells/opatrak.spice
.include load.inc

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
RREF vdd iref 10meg

* CURRENT SELECT
VSEL selsource 0 {sel * vdd}
RSEL selsource sel 1k

* PULSES
* width wide at 50 %, 100 ps edges, both from 2 ns into each cycle. Both inputs are held
* high until 0.55 ns, so that the operating point gives each side's settled on-level with
* OUT at its set point.
VUP uppulse 0 pulse(0 {vdd} 2n 100p 100p {width - 100p} {period})
VUPHOLD upsource uppulse pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
RUP upsource up 1k
VDN dnpulse 0 pulse(0 {vdd} 2n 100p 100p {width - 100p} {period})
VDNHOLD dnsource dnpulse pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
RDN dnsource dn 1k

* SIDE CURRENT SENSES
* i(vsenseup) is UP's current into OUT, i(vsensedn) DN's current out of OUT.
XDUT vdd 0 iref up dn sel out outu outd rep rep idle idle opatrak_open
VSENSEUP outu out 0
VSENSEDN out outd 0
VSENSE out load 0
.ic v(out)={0.5+vpos*(vdd-1)} v(filter)={0.5+vpos*(vdd-1)}

.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vdd) i(vsenseup) i(vsensedn) v(out) v(idle) v(up) v(dn) v(vdd)
shell rm -f charge.dat charge.par

* settle cycles, then cycles measured, then 3 ns for the last pulse's tail
* Gear integration, since the trapezoidal rule rings from point to point on the filter
* nodes and on OUT's current, by up to 1 % of the sensed current. reltol 1e-6, since at
* 1e-4 the narrow-pulse gain still read 2 to 3 uA and the skew up to 1 ps off a converged
* run (design notes, bench tolerance). Around the edges the truncation-error control then
* takes steps of 0.05 to 3 ps, so the step limit of 100 ps binds only between them; the
* figures lie within 0.02 fC and 0.02 ps of a run with 10 ps steps throughout (design
* notes, bench cost).
option method=gear reltol=1e-6
tran 10p $&stoptime 0 100p
let current = i(vsense)
let supply = i(vdd)
let out = v(out)
let idle = v(idle)
let upcurrent = i(vsenseup)
let dncurrent = i(vsensedn)
let uppin = v(up)
let dnpin = v(dn)
wrdata charge.dat current supply out idle upcurrent dncurrent uppin dnpin
let level = v(vdd)[0]
let uplevel = upcurrent[0]
let dnlevel = dncurrent[0]
let stop = start + cycles * period
echo "vdd = $&level" > charge.par
echo "start = $&start" >> charge.par
echo "stop = $&stop" >> charge.par
echo "cycles = $&cycles" >> charge.par
echo "period = $&period" >> charge.par
echo "up_level = $&uplevel" >> charge.par
echo "dn_level = $&dnlevel" >> charge.par
.endc
.end
