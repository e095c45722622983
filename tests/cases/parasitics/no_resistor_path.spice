* test input: an extraction that wrote no wire resistor between the ports
.subckt open near far
C1 near 0 5f
R1 near a 10
C2 a 0 5f
R2 far b 10
C3 b 0 5f
.ends
