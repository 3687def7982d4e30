* Known answer: the former form, +1 ns and -1 ns in alternate 10 ns cycles, with 200 fF from the pump node to ground, reads low by the charge left on the 200 fF at each cycle's end
* The pump node and the 1 pF shunt make C1 = 1.2 pF, the filter C2 = 10 pF, and the voltage
* across the 5 kohm decays with tau = 5 kohm C1 C2 / (C1 + C2) = 5.357 ns. A cycle's net
* 100 uA for 1 ns from 2 ns adds x = (100 uA tau / C1) (1 - exp(-1 ns / tau)) exp(-7 ns / tau)
* = 34.26 mV by the cycle's end, and in the alternating steady state the voltage across the
* 5 kohm swings between +-v0 with v0 = x / (1 + exp(-10 ns / tau)) = 17.82 mV. Over a leading
* cycle the pump node rises by (100 fC + 2 C2 v0) / (C1 + C2) = 40.76 mV, so the 200 fF keeps
* 8.15 fC of the 100 fC and gives it back in the lagging cycle: 91.85 fC a cycle each way,
* a gain of 91.85 uA.
* expect function gain_ua 91.85 0.1
* expect function q_lead_fc 91.85 0.1
* expect function q_lag_fc -91.85 0.1
IUPLEAD 0 pump pulse(0 100u 2n 1p 1p 1.999n 20n)
IUPLAG 0 pump pulse(0 100u 13n 1p 1p 0.999n 20n)
IDNLEAD pump 0 pulse(0 100u 3n 1p 1p 0.999n 20n)
IDNLAG pump 0 pulse(0 100u 12n 1p 1p 1.999n 20n)
CPUMP pump 0 200f
VSENSE pump load 0
RFILTER load filter 5k
CFILTER filter 0 10p
CSHUNT load 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 121n 0 10p
let current = i(vsense)
wrdata function.dat current
echo "start = 40e-9" > function.par
echo "window = 10e-9" >> function.par
echo "cycles = 1" >> function.par
echo "windows = 8" >> function.par
echo "phase_1 = 1e-9" >> function.par
echo "phase_2 = -1e-9" >> function.par
echo "phase_3 = 1e-9" >> function.par
echo "phase_4 = -1e-9" >> function.par
echo "phase_5 = 1e-9" >> function.par
echo "phase_6 = -1e-9" >> function.par
echo "phase_7 = 1e-9" >> function.par
echo "phase_8 = -1e-9" >> function.par
.endc
.end
