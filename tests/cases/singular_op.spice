* singular_op.spice: two voltage sources in parallel, so the operating point is singular
.param high=2
V1 n 0 1
V2 n 0 {high}
R1 n 0 1k
