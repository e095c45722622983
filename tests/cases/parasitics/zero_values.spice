* test input: an eight-section RC line as an extractor writes it, with zero-valued capacitors and a
* zero-ohm resistor between two segment nodes (n3 and n3a are one node)
.subckt zero_values near far
R1 near n1 12.5
R2 n1 n2 12.5
R3 n2 n3 12.5
R0 n3 n3a 0
R4 n3a n4 12.5
R5 n4 n5 12.5
R6 n5 n6 12.5
R7 n6 n7 12.5
R8 n7 far 12.5
C1 near 0 1f
C2 n1 0 2f
C3 n2 0 0
C4 n3 0 1f
C5 n3a 0 1f
C6 n4 0 2f
C7 n5 0 0.0
C8 n6 0 2f
C9 n7 0 0f
C10 far 0 1f
Cc n4 n6 0
.ends
