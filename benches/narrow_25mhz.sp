* Opatrak narrow at 25 MHz: the charge bench with equal 300 ps pulses every 40 ns
.include charge.sp
.param width=300p period=40n settle=2 cycles=2
