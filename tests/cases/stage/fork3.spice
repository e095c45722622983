* test input: an RC tree with a short and a long branch, the driver pin first and two receiver pins
.subckt fork3 root near far
R1 root t1 60
R2 t1 t2 60
R3 t2 hub 60
R4 hub b1 25
R5 b1 near 25
R6 hub c1 500
R7 c1 c2 500
R8 c2 c3 500
R9 c3 far 500
C1 root 0 2f
C2 t1 0 4f
C3 t2 0 4f
C4 hub 0 3f
C5 b1 0 2f
C6 near 0 1f
C7 c1 0 15f
C8 c2 0 15f
C9 c3 0 15f
C10 far 0 4f
.ends
