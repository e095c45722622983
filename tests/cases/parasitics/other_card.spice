* test input: a transistor card where only R, C and L are allowed
.subckt other near far
R1 near far 10
M1 far near 0 0 nfet
.ends
