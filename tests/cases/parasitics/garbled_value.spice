* test input: a resistor value that is not a number
.subckt garbled near far
R1 near mid 4.3x5
R2 mid far 4.35
C1 mid 0 1f
.ends
