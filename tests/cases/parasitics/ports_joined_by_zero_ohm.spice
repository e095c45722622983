* test input: two ports joined into one node by zero-ohm resistors
.subckt joined near far
R1 near mid 0
R2 mid far 0
C1 mid 0 1f
.ends
