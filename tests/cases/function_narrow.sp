* Known answer: UP 110 uA and DN 90 uA on 300 ps pulses with 100 ps of phase error give 44 - 27 = 17 fC leading and 33 - 36 = -3 fC lagging, a gain of 100 uA
* expect function gain_ua 100 0.3
* expect function q_lead_fc 17 0.05
* expect function q_lag_fc -3 0.05
.param phase=100p width=300p
.csparam phase={phase}
VLONG long 0 pulse(0 1 {4n - width - phase - 50p} 100p 100p {width + phase - 100p} 10n)
VSHORT short 0 pulse(0 1 {4n - width - 50p} 100p 100p {width - 100p} 10n)
VLEAD lead 0 pulse(0 1 0 1p 1p 40n 160n)
VLAG lag 0 pulse(0 1 80n 1p 1p 40n 160n)
BUP 0 pump I = 110u * (v(lead) * v(long) + v(lag) * v(short))
BDN pump 0 I = 90u * (v(lead) * v(short) + v(lag) * v(long))
VSENSE pump load 0
RFILTER load filter 5k
CFILTER filter 0 10p
CSHUNT load 0 1p
.ic v(pump)=0.9 v(filter)=0.9
VSET setpoint 0 0.9
VRESTORE restore 0 pulse(0 1 40n 1p 1p 30n 80n)
SRESTORE filter setpoint restore 0 restoring
.model restoring sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 321n 0 10p
let current = i(vsense)
wrdata function.dat current
echo "start = 160e-9" > function.par
echo "window = 80e-9" >> function.par
echo "cycles = 4" >> function.par
echo "windows = 2" >> function.par
echo "phase_1 = $&phase" >> function.par
echo "phase_2 = -$&phase" >> function.par
.endc
.end
