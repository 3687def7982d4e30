* Opatrak dc: UP alone, DN alone, then neither, output forced through 1 kohm
.param vpos=0.5
.param sel=0
.param upon=1 dnon=0
.param lo=0.3 hi={vdd - 0.3} step=0.025
.param offsweep=1
.param iref=20u
.csparam offsweep={offsweep}
.include ../cells/opatrak.spice
.include load.inc

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref {iref}
RREF vdd iref 10meg

* CURRENT SELECT
VSEL selsource 0 {sel * vdd}
RSEL selsource sel 1k

* STEERING INPUTS
VUP upsource 0 {upon * vdd}
RUP upsource up 1k
VDN dnsource 0 {dnon * vdd}
RDN dnsource dn 1k

XDUT vdd 0 iref up dn sel out opatrak
VSENSE out load 0

* The forcing voltage leads OUT by the 100 uA drop across its 1 kohm, so that OUT
* itself spans lo to hi in both states.
VSWEEP sweep 0 0
BFORCE force 0 V = {lo} + v(sweep) * ({hi} - {lo}) - ({upon} - {dnon}) * 0.1
RFORCE force load 1k
.dc vsweep 0 1 {step}

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsense) v(xdut.idle) v(vdd) v(iref)
shell rm -f dc_up.dat dc_dn.dat dc_off.dat dc.par

run
let out = v(out)
let current = i(vsense)
let idle = v(xdut.idle)
wrdata dc_up.dat out current idle
let supply = v(vdd)[0]
let pin = v(iref)[0]
let upper = supply - 0.5
let reach = supply - 0.4
echo "vdd = $&supply" > dc.par
echo "lo = 0.5" >> dc.par
echo "hi = $&upper" >> dc.par
echo "headroom_lo = 0.4" >> dc.par
echo "headroom_hi = $&reach" >> dc.par
echo "iref = $&pin" >> dc.par

alterparam upon=0
alterparam dnon=1
reset
* With the UP run's plot gone, a DN run that fails leaves no vectors to write, so
* dc_dn.dat is missing and the figures fail, instead of showing the UP data twice.
destroy all
run
let out = v(out)
let current = i(vsense)
let idle = v(xdut.idle)
wrdata dc_dn.dat out current idle

* Neither side on: the current into OUT from the off paths, at 11 points, since each
* point of a sweep of the whole pump takes gmin stepping (design notes)
if offsweep > 0
  alterparam dnon=0
  alterparam step=0.1
  reset
  destroy all
  run
  let out = v(out)
  let current = i(vsense)
  let idle = v(xdut.idle)
  wrdata dc_off.dat out current idle
end
.endc
.end
