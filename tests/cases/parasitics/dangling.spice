* test input: a resistor that leads nowhere
.subckt dangling near far
R1 near far 10
R2 far stub 5
C1 far 0 1f
.ends
