* test input: a receiver port joined to ground by a zero-ohm resistor
.subckt grounded near far
R1 near far 10
C1 far 0 1f
R2 far 0 0
.ends
