* Opatrak sel_change: SEL toggled in the middle of equal UP and DN pulses at 100 MHz
.param vpos=0.5
.param sel=0
.param width=1n
.include ../cells/opatrak.spice
.include load.inc

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
RREF vdd iref 10meg

* CURRENT SELECT
* SEL leaves its sel level in cycle 4 and comes back in cycle 10, both times with 100 ps
* edges whose 50 % point is 2.55 ns into the cycle, the middle of the pulses at the pins.
* The change is not timed against UP and DN, so it lands while both sides steer to OUT.
* Six cycles lie between the changes, since the pump takes longer than four to settle in
* the new mode: with four, the fall read 0.26 fC against 1.10 fC (tt, vpos 0.5).
VSEL selsource 0 pwl(0 {sel * vdd} 42.5n {sel * vdd} 42.6n {(1 - sel) * vdd} 102.5n {(1 - sel) * vdd} 102.6n {sel * vdd})
RSEL selsource sel 1k

* PULSES
* As in the charge bench: width wide at 50 %, 100 ps edges, from 2 ns into each 10 ns
* cycle, both held high until 0.55 ns for the operating point.
VUP uppulse 0 pulse(0 {vdd} 2n 100p 100p {width - 100p} 10n)
VUPHOLD upsource uppulse pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
RUP upsource up 1k
VDN dnpulse 0 pulse(0 {vdd} 2n 100p 100p {width - 100p} 10n)
VDNHOLD dnsource dnpulse pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
RDN dnsource dn 1k

XDUT vdd 0 iref up dn sel out outu outd rep rep idle idle opatrak_open
VSENSEUP outu out 0
VSENSEDN out outd 0
VSENSE out load 0
.ic v(out)={0.5+vpos*(vdd-1)} v(filter)={0.5+vpos*(vdd-1)}

.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vsenseup) i(vsensedn) v(out) v(sel) v(vdd)
shell rm -f sel_change.dat sel_change.par

* The charge error of a change is the net charge into the filter, i(vsense), over the
* whole 10 ns cycle in which SEL crosses VDD/2 at the pin. Equal pulses give zero in
* either mode, and the cycle before each change gives the steady figure for comparison.
* Gear, reltol 1e-6 and steps of 100 ps at most, as in the charge bench. At 1e-5 and 1e-7
* the charge error read within 0.03 fC of 1e-6 (tt, vpos 0.5: 2.317, 2.336 and 2.340 fC,
* with 10 ps steps throughout).
option method=gear reltol=1e-6
tran 10p 111n 0 100p
let current = i(vsense)
let out = v(out)
let selpin = v(sel)
let upcurrent = i(vsenseup)
let dncurrent = i(vsensedn)
wrdata sel_change.dat current out selpin upcurrent dncurrent
let level = v(vdd)[0]
echo "vdd = $&level" > sel_change.par
echo "start = 0" >> sel_change.par
echo "period = 10e-9" >> sel_change.par
.endc
.end
