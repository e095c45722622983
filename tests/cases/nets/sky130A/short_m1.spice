* generator neroma.layout.extract: short_m1 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech version 1.0.493
* extraction style ngspice() variant nominal
* recipe neroma/layout/sky130A/short_m1.tcl
* piece p1 metal1 length 100 um width 0.14 um segments 10 R 8.9e+01 C 8.48628e-15 sheet 0.125 expected 89.3
.subckt short_m1 near far
R1 near n1 8.9e+00
R2 n1 n2 8.9e+00
R3 n2 n3 8.9e+00
R4 n3 n4 8.9e+00
R5 n4 n5 8.9e+00
R6 n5 n6 8.9e+00
R7 n6 n7 8.9e+00
R8 n7 n8 8.9e+00
R9 n8 n9 8.9e+00
R10 n9 far 8.9e+00
C1 near 0 4.24314e-16
C2 n1 0 8.48628e-16
C3 n2 0 8.48628e-16
C4 n3 0 8.48628e-16
C5 n4 0 8.48628e-16
C6 n5 0 8.48628e-16
C7 n6 0 8.48628e-16
C8 n7 0 8.48628e-16
C9 n8 0 8.48628e-16
C10 n9 0 8.48628e-16
C11 far 0 4.24314e-16
.ends
