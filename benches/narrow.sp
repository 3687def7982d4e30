* Opatrak narrow: the charge bench with equal 300 ps UP and DN pulses
.include charge.sp
.param width=300p
