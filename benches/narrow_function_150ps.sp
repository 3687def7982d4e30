* Opatrak narrow function at 150 ps: the function bench on 150 ps pulses with 50 ps of phase error
.include function.sp
.param width=150p phase=50p
