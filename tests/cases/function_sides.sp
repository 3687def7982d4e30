* Known answer: UP 110 uA and DN 90 uA, in the bench's order of no error, leading, none, lagging and none: 220 - 90 = 130 fC leading, 110 - 90 = 20 fC with no error and 110 - 180 = -70 fC lagging, so UP's own gain 110 uA, DN's 90 uA and their mean 100 uA
* expect function gain_up_ua 110 0.2
* expect function gain_dn_ua 90 0.2
* expect function gain_ua 100 0.2
* expect function q_zero_fc 20 0.1
.param phase=1n width=1n
.csparam phase={phase}
VLONG long 0 pulse(0 1 {4n - width - phase - 50p} 100p 100p {width + phase - 100p} 10n)
VSHORT short 0 pulse(0 1 {4n - width - 50p} 100p 100p {width - 100p} 10n)
VZERO zero 0 pulse(0 1 0 1p 1p 40n 160n)
VLEAD lead 0 pulse(0 1 80n 1p 1p 40n 320n)
VLAG lag 0 pulse(0 1 240n 1p 1p 40n 320n)
BUP 0 pump I = 110u * (v(lead) * v(long) + (v(zero) + v(lag)) * v(short))
BDN pump 0 I = 90u * ((v(lead) + v(zero)) * v(short) + v(lag) * v(long))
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
tran 1p 401n 0 10p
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
