* Opatrak paths: the function bench with group A's paths sensed, for the charge by path
.include ../function.sp

.control
set wr_singlescale
set wr_vecnames
* The function bench's own run saves the load current only, so the trains run again here
destroy all
save i(vsense) v(out) v(xdut.idle) v(xdut.xpump.xcore.jua) v(xdut.xpump.xcore.suoa) v(xdut.xpump.xcore.jda) v(xdut.xpump.xcore.sdoa) v.xdut.xpump.xcore.vsunita#branch v.xdut.xpump.xcore.vsuouta#branch v.xdut.xpump.xcore.vsuidlea#branch v.xdut.xpump.xcore.vsdnita#branch v.xdut.xpump.xcore.vsdouta#branch v.xdut.xpump.xcore.vsdidlea#branch
shell rm -f paths.dat
option method=gear reltol=1e-6
tran 10p 401n 0 100p
let load = i(vsense)
let up_units = v.xdut.xpump.xcore.vsunita#branch
let up_out = v.xdut.xpump.xcore.vsuouta#branch
let up_idle = v.xdut.xpump.xcore.vsuidlea#branch
let dn_units = v.xdut.xpump.xcore.vsdnita#branch
let dn_out = v.xdut.xpump.xcore.vsdouta#branch
let dn_idle = v.xdut.xpump.xcore.vsdidlea#branch
let out = v(out)
let idle = v(xdut.idle)
let up_joined = v(xdut.xpump.xcore.jua)
let up_source = v(xdut.xpump.xcore.suoa)
let dn_joined = v(xdut.xpump.xcore.jda)
let dn_source = v(xdut.xpump.xcore.sdoa)
wrdata paths.dat load up_units up_out up_idle dn_units dn_out dn_idle out idle up_joined up_source dn_joined dn_source
.endc
