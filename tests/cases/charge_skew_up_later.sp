* Known answer: UP on 180 ps and off 230 ps after its pin, DN on 140 ps and off 180 ps after its own: UP turns off 50 ps later, and UP's 105 fC against DN's 104 fC leaves 1 fC a cycle
* expect charge skew_ps 50 0.5
* expect charge skew_signed_ps 50 0.5
* expect charge delay_up_on_ps 180 0.5
* expect charge delay_up_off_ps 230 0.5
* expect charge delay_dn_on_ps 140 0.5
* expect charge delay_dn_off_ps 180 0.5
* expect charge qnet_fc 1 0.05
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
