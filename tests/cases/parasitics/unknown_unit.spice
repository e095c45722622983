* test input: a capacitor in an unknown unit
.subckt unit near far
R1 near far 10
C1 far 0 1pH
.ends
