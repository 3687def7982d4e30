* Opatrak settling: the charge bench with group A's paths sensed, for the OUT-path current
* and the cascode source in the first nanosecond after turn-on
.include ../charge.sp

.control
set wr_singlescale
set wr_vecnames
* The charge bench's own run saves the side senses only, so the pulses run again here
destroy all
save v(xdut.xcore.suoa) v(xdut.xcore.sdoa) v.xdut.xcore.vsunita#branch v.xdut.xcore.vsuouta#branch v.xdut.xcore.vsdnita#branch v.xdut.xcore.vsdouta#branch
shell rm -f settling.dat
option method=gear reltol=1e-6
tran 10p $&stoptime 0 100p
let up_units = v.xdut.xcore.vsunita#branch
let up_out = v.xdut.xcore.vsuouta#branch
let dn_units = v.xdut.xcore.vsdnita#branch
let dn_out = v.xdut.xcore.vsdouta#branch
let up_source = v(xdut.xcore.suoa)
let dn_source = v(xdut.xcore.sdoa)
wrdata settling.dat up_units up_out dn_units dn_out up_source dn_source
.endc
