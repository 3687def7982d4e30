* Known answer: the same currents with no headroom edges in dc.par must fail
* expect dc fails
.param upon=1 dnon=0
.param lo=0.3 hi=1.5
VDD vdd 0 1.8
BPUMP 0 pump I = {upon} * 100u * (1 - 0.04 * max(v(pump) - 1.0, 0) + 0.015 * max(0.8 - v(pump), 0)) - {dnon} * 80u * (1 - 0.02 * max(0.8 - v(pump), 0) + 0.01 * max(v(pump) - 1.0, 0))
VSENSE pump load 0
RFILTER load filter 5k
CFILTER filter 0 10p
CSHUNT load 0 1p
BIDLE idle 0 V = v(load) + 2m
VSWEEP sweep 0 0
BFORCE force 0 V = {lo} + v(sweep) * ({hi} - {lo}) - ({upon} - {dnon}) * 0.1
RFORCE force load 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.01
let out = v(pump)
let current = i(vsense)
let idle = v(idle)
wrdata dc_up.dat out current idle
echo "vdd = 1.8" > dc.par
echo "lo = 0.5" >> dc.par
echo "hi = 1.3" >> dc.par
echo "iref = 0.75" >> dc.par
alterparam upon=0
alterparam dnon=1
reset
dc vsweep 0 1 0.01
let out = v(pump)
let current = i(vsense)
let idle = v(idle)
wrdata dc_dn.dat out current idle
alterparam dnon=0
reset
dc vsweep 0 1 0.01
let out = v(pump)
let current = i(vsense)
let idle = v(idle)
wrdata dc_off.dat out current idle
.endc
.end
