* Opatrak noise: both sources on, OUT held at VDD/2, noise of the holding current
.param vpos=0.5
.param sel=0
.include ../cells/opatrak.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
RREF vdd iref 10meg

* CURRENT SELECT
VSEL selsource 0 {sel * vdd}
RSEL selsource sel 1k

* BOTH SOURCES STEERED TO OUT
VUP upsource 0 {vdd}
RUP upsource up 1k
VDN dnsource 0 {vdd}
RDN dnsource dn 1k

XDUT vdd 0 iref up dn sel out opatrak

* ngspice's .noise gives voltages only, so the holding source's current is read as a
* voltage, at 1 V per A.
VHOLD out 0 dc {vdd/2} ac 1
HSENSE sense 0 VHOLD 1

.control
set wr_singlescale
set wr_vecnames
shell rm -f noise_spectrum.dat noise_generators.dat noise_devices.dat

* The pump is held static here. Its devices make no noise in a transient and ngspice has
* no periodic noise analysis, so this is an estimate for the pulsed pump.
* 20 points a decade from 10 kHz put 1 MHz at index 40. The summary step of 1 keeps every
* noise generator's own density at every point, in V/rtHz like the total.
noise v(sense) VHOLD dec 20 10k 100meg 1
setplot noise1
wrdata noise_generators.dat all
if abs(frequency[40] - 1e6) < 1
  let iout_pa = onoise_spectrum[40] * 1e12
  print iout_pa
else
  echo "error: the noise analysis has no point at 1 MHz"
end
let spectrum_pa = onoise_spectrum * 1e12
wrdata noise_spectrum.dat spectrum_pa
.endc
.end
