* test input: zero_values.spice written without its zero values, with n3 and n3a as one node
.subckt zero_values near far
R1 near n1 12.5
R2 n1 n2 12.5
R3 n2 n3 12.5
R4 n3 n4 12.5
R5 n4 n5 12.5
R6 n5 n6 12.5
R7 n6 n7 12.5
R8 n7 far 12.5
C1 near 0 1f
C2 n1 0 2f
C4 n3 0 2f
C6 n4 0 2f
C8 n6 0 2f
C10 far 0 1f
.ends
