* Opatrak buffer: the idle-drain buffer loop broken at its output, three steering states
.include ../cells/opatrak.spice
.include loop_gain.inc

* The probe sits between the buffer's output and the IDLE net with its real load.
XDUT vdd 0 iref up dn sel out out out rep rep probe_input probe_output opatrak_open
.end
