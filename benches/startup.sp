* Opatrak startup: supply ramp from 0 V with the loop filter discharged
.param vpos=0.5
.param sel=0
.include ../cells/opatrak.spice
.include load.inc

* SUPPLY AND REFERENCE
* 10 us ramps, so the supply is at 90 % at 9 us
VDD vdd 0 pwl(0 0 10u {vdd})
IREF vdd iref pwl(0 0 10u 20u)
RREF vdd iref 10meg

* CURRENT SELECT
* SEL rises with the supply, as a static pin tied to a rail would.
BSEL selsource 0 V = {sel} * v(vdd)
RSEL selsource sel 1k

* UP HELD UNTIL OUT REACHES ITS SET POINT
* The switch watches the loop filter's capacitor, where OUT settles once UP is released.
* It closes 5 mV above the set point and its hysteresis keeps it closed, so UP is released
* once, as a locking loop would, and both inputs then stay low.
VSET setpoint 0 {0.5 + vpos * (vdd - 1)}
VONE one 0 1
SLATCH one latch filter setpoint reached
RLATCH latch 0 1meg
.model reached sw vt=-0.095 vh=0.1 ron=1 roff=1e12
RSHAPE latch latched 1k
CSHAPE latched 0 100f
BUP upsource 0 V = v(vdd) * (1 - v(latched))
RUP upsource up 1k
RDN 0 dn 1k

XDUT vdd 0 iref up dn sel out opatrak
VSENSE out load 0

* PUMP CURRENT SENSE
* One UP and one DN unit with their cascodes, gates copied from the core's lines and
* drains held at mid supply, read the current that the bias and the filters set.
BUPG senseupg 0 V = v(xdut.xpump.upg)
BVCU sensevcu 0 V = v(xdut.xpump.vcu)
BVBN sensevbn 0 V = v(xdut.xpump.vbn)
BVCD sensevcd 0 V = v(xdut.xpump.vcd)
BMID middle 0 V = 0.5 * v(vdd)
XSENSEUP senseup1 senseupg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XSENSEUPC senseup2 sensevcu senseup1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=10.44 as=10.44 pd=72.58 ps=72.58
VSENSEUP senseup2 middle 0
XSENSEDN sensedn1 sensevbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSENSEDNC sensedn2 sensevcd sensedn1 0 sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
VSENSEDN middle sensedn2 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.rep) v(xdut.idle) i(vsenseup) i(vsensedn)
shell rm -f startup.dat startup.par

* 61 us after the supply reaches 90 %, past the 50 us limit
* Gear integration, since the trapezoidal rule rings from point to point on the filter
* nodes and on OUT's current, by up to 1 % of the sensed current
option method=gear
tran 20n 70u 0 20n
linearize v(out) v(xdut.rep) v(xdut.idle) i(vsenseup) i(vsensedn)
let out = v(out)
let rep = v(xdut.rep)
let idle = v(xdut.idle)
let upcurrent = i(vsenseup)
let dncurrent = i(vsensedn)
wrdata startup.dat out rep idle upcurrent dncurrent
echo "start = 9e-6" > startup.par
echo "stop = 70e-6" >> startup.par
.endc
.end
