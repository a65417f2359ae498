* timestep_abort.spice: an ideal switch that shorts its own node, so the transient aborts midway
.param cap=1p
I1 0 n 1m
C1 n 0 {cap}
S1 n 0 n 0 sw
.model sw SW(RON=1e-6 ROFF=1e12 VT=0.5 VH=0)
