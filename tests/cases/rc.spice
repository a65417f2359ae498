* rc.spice: a step into an RC network that every run completes
.param res=1k
V1 a 0 PULSE(0 1 1n 10p 10p 5n 20n)
R1 a n {res}
C1 n 0 1p
