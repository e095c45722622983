* test input: a negative capacitor, which no extraction of a passive wire can give
.subckt negative near far
R1 near far 10
C1 near 0 1f
C2 far 0 -1f
.ends
