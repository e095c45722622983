* generator neroma.layout.extract: short_m1 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech version 1.0.0
* extraction style ngspice() variant nominal
* recipe neroma/layout/ihp-sg13g2/short_m1.tcl
* piece p1 metal1 length 100 um width 0.16 um segments 10 R 6.9e+01 C 8.48991e-15 sheet 0.11 expected 68.8
.subckt short_m1 near far
R1 near n1 6.9e+00
R2 n1 n2 6.9e+00
R3 n2 n3 6.9e+00
R4 n3 n4 6.9e+00
R5 n4 n5 6.9e+00
R6 n5 n6 6.9e+00
R7 n6 n7 6.9e+00
R8 n7 n8 6.9e+00
R9 n8 n9 6.9e+00
R10 n9 far 6.9e+00
C1 near 0 4.244955e-16
C2 n1 0 8.48991e-16
C3 n2 0 8.48991e-16
C4 n3 0 8.48991e-16
C5 n4 0 8.48991e-16
C6 n5 0 8.48991e-16
C7 n6 0 8.48991e-16
C8 n7 0 8.48991e-16
C9 n8 0 8.48991e-16
C10 n9 0 8.48991e-16
C11 far 0 4.244955e-16
.ends
