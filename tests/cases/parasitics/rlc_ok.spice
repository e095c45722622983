* test input: a small RLC two-port with a coupling capacitor, continuation line and suffixes
.subckt rlc near far
R1 near a 2.5
L1 a b 1n
R2 b far
+ 2.5
C1 a 0 10f
C2 b 0 10fF
Cc a far 0.5f
C3 far 0 5e-15
.ends
