* test input: node island reached by capacitors only
.subckt floating near far
R1 near far 10
C1 far island 1f
C2 island 0 1f
.ends
