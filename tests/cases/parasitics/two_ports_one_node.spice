* test input: both pins of the subcircuit name one node
.subckt twice near near
R1 near mid 10
C1 mid 0 1f
R2 mid 0 100
.ends
