* Opatrak reset options: whether ngspice's reset keeps what the option command set
* Run with ngspice -b; each analysis prints its number of timepoints.
V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
R1 a b 1k
C1 b 0 1p
D1 b 0 dmod
.model dmod d

.control
tran 1n 100n
print length(time)
option method=gear reltol=1e-6
tran 1n 100n
print length(time)
reset
tran 1n 100n
print length(time)
option method=gear reltol=1e-6
tran 1n 100n
print length(time)
.endc
.end
