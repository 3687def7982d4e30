* Opatrak loop: the replica loop broken at the amplifier's sense gate, three steering states
.include ../cells/opatrak.spice
.include loop_gain.inc

* The probe is in series with the REPS gate only, so C_C stays on the replica drain.
XDUT vdd 0 iref up dn sel out out out probe_output probe_input idle idle opatrak_open
.end
