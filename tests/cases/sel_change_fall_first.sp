* Known answer: SEL falls in cycle 3 and rises in cycle 6, so the first change is the fall and the worse one. The steady pulse gives 6 fC with SEL high and 3 fC with it low, both before the change. The fall cycle adds -18 fC and nets -12 fC, the rise cycle adds +4 fC and nets +7 fC
* expect sel_change qerr_fc 12 0.05
* expect sel_change qerr_fall_fc -12 0.05
* expect sel_change qerr_rise_fc 7 0.05
* expect sel_change qsteady_high_fc 6 0.05
* expect sel_change qsteady_low_fc 3 0.05
* expect sel_change out_step_fall_mv -12 0.05
* expect sel_change out_step_rise_mv 7 0.05
* expect sel_change out_peak_fall_mv -12 0.05
* expect sel_change out_peak_rise_mv 7 0.05
VDD vdd 0 1.8
VSEL selsource 0 pwl(0 1.8 32.5n 1.8 32.6n 0 62.5n 0 62.6n 1.8)
RSEL selsource sel 1k
VSTEADY steady 0 pulse(0 1 2n 100p 100p 200p 10n)
BSTEADY 0 pump I = 10u * v(steady) * (1 + v(sel) / 1.8)
IFALLDN pump 0 pulse(0 90u 33n 100p 100p 100p 1)
IRISEUP 0 pump pulse(0 20u 63n 100p 100p 100p 1)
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
