* Known answer: UP 90 uA against DN 100 uA leaves -10 fC a cycle, 10 fC in magnitude; with the delays of the UP-stronger case swapped, DN turns off 30 ps later
* expect charge qnet_fc 10 0.05
* expect charge skew_ps 30 0.5
* expect charge skew_signed_ps -30 0.5
* expect charge delay_up_on_ps 120 0.5
* expect charge delay_dn_off_ps 150 0.5
.param up_on=120p up_off=120p dn_on=150p dn_off=150p
VDD vdd 0 1.8
RLOAD vdd 0 18k
VUP upsource 0 pulse(0 1.8 2n 100p 100p 0.9n 10n)
RUP upsource up 1k
VDN dnsource 0 pulse(0 1.8 2n 100p 100p 0.9n 10n)
RDN dnsource dn 1k
IUP 0 outu pulse(0 90u {2n + up_on} 100p 100p {0.9n + up_off - up_on} 10n)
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
echo "up_level = 90e-6" >> charge.par
echo "dn_level = 100e-6" >> charge.par
.endc
.end
