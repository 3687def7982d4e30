* Known answer: SEL rises in cycle 3 and falls in cycle 6 on a 1 pF load. A steady pulse gives 3 fC a cycle with SEL low and 6 fC with it high, both before the change. The rise cycle adds +20 fC, then -15 fC, and the fall cycle -25 fC, then +10 fC, so the rise cycle nets +8 fC (peak +23 mV) and the fall cycle -9 fC (peak -19 mV)
* expect sel_change qerr_fc 9 0.05
* expect sel_change qerr_rise_fc 8 0.05
* expect sel_change qerr_fall_fc -9 0.05
* expect sel_change qsteady_low_fc 3 0.05
* expect sel_change qsteady_high_fc 6 0.05
* expect sel_change out_step_rise_mv 8 0.05
* expect sel_change out_step_fall_mv -9 0.05
* expect sel_change out_peak_rise_mv 23 0.05
* expect sel_change out_peak_fall_mv -19 0.05
VDD vdd 0 1.8
VSEL selsource 0 pwl(0 0 32.5n 0 32.6n 1.8 62.5n 1.8 62.6n 0)
RSEL selsource sel 1k
VSTEADY steady 0 pulse(0 1 2n 100p 100p 200p 10n)
BSTEADY 0 pump I = 10u * v(steady) * (1 + v(sel) / 1.8)
IRISEUP 0 pump pulse(0 100u 33n 100p 100p 100p 1)
IRISEDN pump 0 pulse(0 75u 36n 100p 100p 100p 1)
IFALLDN pump 0 pulse(0 125u 63n 100p 100p 100p 1)
IFALLUP 0 pump pulse(0 50u 66n 100p 100p 100p 1)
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
