* Opatrak ratio: the dc bench at VDD/2 only, for the mismatch samples
.include dc.sp
.param lo={vdd/2 - 0.05} hi={vdd/2 + 0.05} step=0.25
.param offsweep=0
