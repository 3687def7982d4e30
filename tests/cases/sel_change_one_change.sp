* SEL rises once and never falls: there is no second change to measure, so the figures must fail
* expect sel_change fails
VDD vdd 0 1.8
VSEL selsource 0 pwl(0 0 32.5n 0 32.6n 1.8)
RSEL selsource sel 1k
VSTEADY steady 0 pulse(0 1 2n 100p 100p 200p 10n)
BSTEADY 0 pump I = 10u * v(steady)
VSENSE pump load 0
CLOAD load 0 1p
RHOLD load middle 1e9
VMIDDLE middle 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 81n 0 10p
let current = i(vsense)
let out = v(pump)
let selpin = v(sel)
wrdata sel_change.dat current out selpin
echo "vdd = 1.8" > sel_change.par
echo "start = 0" >> sel_change.par
echo "period = 10e-9" >> sel_change.par
.endc
.end
