* generator neroma.layout.extract: short_m1 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech version 1.0.493
* extraction style ngspice(hrhc) variant hrhc
* recipe neroma/layout/sky130A/short_m1.tcl
* piece p1 metal1 length 100 um width 0.14 um segments 10 R 1.04e+02 C 1.04317e-14 sheet 0.145 expected 103.6
.subckt short_m1 near far
R1 near n1 1.04e+01
R2 n1 n2 1.04e+01
R3 n2 n3 1.04e+01
R4 n3 n4 1.04e+01
R5 n4 n5 1.04e+01
R6 n5 n6 1.04e+01
R7 n6 n7 1.04e+01
R8 n7 n8 1.04e+01
R9 n8 n9 1.04e+01
R10 n9 far 1.04e+01
C1 near 0 5.21585e-16
C2 n1 0 1.04317e-15
C3 n2 0 1.04317e-15
C4 n3 0 1.04317e-15
C5 n4 0 1.04317e-15
C6 n5 0 1.04317e-15
C7 n6 0 1.04317e-15
C8 n7 0 1.04317e-15
C9 n8 0 1.04317e-15
C10 n9 0 1.04317e-15
C11 far 0 5.21585e-16
.ends
