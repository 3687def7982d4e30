* Known answer: thermal noise of one resistor per block into the held output, 4kT/R at 27 C
* expect noise core_pa 4.0714 0.001
* expect noise bias_pa 2.0357 0.001
* expect noise filter_pa 1.0178 0.001
* expect noise amp_pa 0.5089 0.001
* expect noise buffer_pa 0.2545 0.001
* expect noise driver_pa 0.1287 0.001
* expect noise bench_pa 0.0644 0.001
* expect noise sum_pa 4.7011 0.001

* The core's 1 kohm is split into two of 2 kohm, whose densities add as powers.
.subckt core out
R1 out 0 2k
R2 out 0 2k
.ends core
.subckt bias out
R1 out 0 4k
.ends bias
.subckt filter out
R1 out 0 16k
.ends filter
.subckt amp out
R1 out 0 64k
.ends amp
.subckt buffer out
R1 out 0 256k
.ends buffer
.subckt driver out
R1 out 0 1meg
.ends driver

.subckt open out
XCORE out core
XBIAS out bias
XFILTER out filter
XAMP out amp
XBUF out buffer
XDRV out driver
.ends open
.subckt pump out
XPUMP out open
.ends pump

XDUT out pump
RBENCH out 0 4meg
VHOLD out 0 dc 0 ac 1
HSENSE sense 0 VHOLD 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) VHOLD dec 20 10k 100meg 1
setplot noise1
wrdata noise_generators.dat all
.endc
.end
