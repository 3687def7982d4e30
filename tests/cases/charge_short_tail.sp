* Known answer: a run that ends at 201 ns, before the last measured pulse's tail window closes 2 ns into the next cycle, must fail
* expect charge fails
.param up_on=180p up_off=230p dn_on=140p dn_off=180p
VDD vdd 0 1.8
RLOAD vdd 0 18k
VUP upsource 0 pulse(0 1.8 2n 100p 100p 0.9n 10n)
RUP upsource up 1k
VDN dnsource 0 pulse(0 1.8 2n 100p 100p 0.9n 10n)
RDN dnsource dn 1k
IUP 0 outu pulse(0 100u {2n + up_on} 100p 100p {0.9n + up_off - up_on} 10n)
IDN outd 0 pulse(0 100u {2n + dn_on} 100p 100p {0.9n + dn_off - dn_on} 10n)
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
tran 1p 201n 0 10p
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
