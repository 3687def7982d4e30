* Known answer: after each pulse UP delivers 2 uA for 3 ns from 3 ns after its pin falls (6 fC, all counted) and DN 1 uA for 4 ns from 1 ns after (4 fC, of which the 3 fC from 2 ns on count)
* expect charge tail_up_fc 6 0.02
* expect charge tail_dn_fc 3 0.02
.param up_on=180p up_off=230p dn_on=140p dn_off=180p
VDD vdd 0 1.8
RLOAD vdd 0 18k
VUP upsource 0 pulse(0 1.8 2n 100p 100p 0.9n 10n)
RUP upsource up 1k
VDN dnsource 0 pulse(0 1.8 2n 100p 100p 0.9n 10n)
RDN dnsource dn 1k
IUP 0 outu pulse(0 100u {2n + up_on} 100p 100p {0.9n + up_off - up_on} 10n)
IDN outd 0 pulse(0 100u {2n + dn_on} 100p 100p {0.9n + dn_off - dn_on} 10n)
* tails: UP 2 uA from 3 ns to 6 ns after its pin falls, DN 1 uA from 1 ns to 5 ns after
ITAILUP 0 outu pulse(0 2u 6.05n 1p 1p 3n 10n)
ITAILDN outd 0 pulse(0 1u 4.05n 1p 1p 4n 10n)
VSENSEUP outu pump 0
VSENSEDN pump outd 0
VSENSE pump load 0
RFILTER load filter 5k
CFILTER filter 0 10p
CSHUNT load 0 1p
BIDLE idle 0 V = v(load) + 3m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 203n 0 10p
let current = i(vsense)
let supply = i(vdd)
let out = v(pump)
let idle = v(idle)
let upcurrent = i(vsenseup)
let dncurrent = i(vsensedn)
let uppin = v(up)
let dnpin = v(dn)
wrdata charge.dat current supply out idle upcurrent dncurrent uppin dnpin
echo "vdd = 1.8" > charge.par
echo "start = 100e-9" >> charge.par
echo "stop = 200e-9" >> charge.par
echo "cycles = 10" >> charge.par
echo "period = 10e-9" >> charge.par
echo "up_level = 100e-6" >> charge.par
echo "dn_level = 100e-6" >> charge.par
.endc
.end
