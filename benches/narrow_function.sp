* Opatrak narrow function: the function bench on 300 ps pulses with 100 ps of phase error
.include function.sp
.param width=300p phase=100p
