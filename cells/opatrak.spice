.subckt opatrak VDD VSS IREF UP DN SEL OUT
XPUMP VDD VSS IREF UP DN SEL OUT OUT OUT REP REP IDLE IDLE opatrak_open
.ends opatrak

* The pump with its probe points brought out as pins: OUTU and OUTD (the UP and DN output
* drains) beside OUT, so that a bench can sense each side's output current; REP (replica
* drain, with C_C) against REPS (the amplifier's sense gate), and IDLE (the idle net and
* its load) against DRIVE (the buffer's output), for the loop-gain probes. opatrak ties
* each group.
.subckt opatrak_open VDD VSS IREF UP DN SEL OUT OUTU OUTD REP REPS IDLE DRIVE

* BLOCKS
XBIAS VDD VSS IREF VBN VCN VCP VBPA VDIO VCU VCD opatrak_bias
XCORE VDD VSS VBN VCD VCU UPR UPG UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B OUTU OUTD IDLE REP opatrak_core
XFILTER VDD VSS UPR UPG IDLE opatrak_filter
XAMP VDD VSS IREF VBPA VCN VCP VDIO REPS OUT REP UPR opatrak_replica_amp
XBUF VDD VSS IREF VBPA VCN VCP OUT IDLE DRIVE opatrak_buffer
XDRV VDD VSS UP DN SEL UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B opatrak_driver

* WIRE LOADS
Cw_OUT OUT VSS 50f
Cw_IDLE IDLE VSS 50f
Cw_UPR UPR VSS 20f
Cw_UPG UPG VSS 20f
Cw_REP REP VSS 20f
Cw_IREF IREF VSS 20f
Cw_VBN VBN VSS 20f
Cw_VCN VCN VSS 20f
Cw_VCP VCP VSS 20f
Cw_VCU VCU VSS 20f
Cw_VCD VCD VSS 20f
Cw_VBPA VBPA VSS 20f
Cw_VDIO VDIO VSS 20f
Cw_SEL SEL VSS 10f
Cw_UPN_A UPN_A VSS 10f
Cw_UPI_A UPI_A VSS 10f
Cw_UPN_B UPN_B VSS 10f
Cw_UPI_B UPI_B VSS 10f
Cw_DNP_A DNP_A VSS 10f
Cw_DNI_A DNI_A VSS 10f
Cw_DNP_B DNP_B VSS 10f
Cw_DNI_B DNI_B VSS 10f

.ends opatrak_open
