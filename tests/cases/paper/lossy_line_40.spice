* lossy_line_40 written by neroma.paper (python -m neroma.paper --write)
* lossy line of PRIMA, Section V-A: 40 RLC sections, 10 ohm, 5 nH and 15 pF in total
* section k is Rk (0.25 ohm) from n(k-1) to mk, Lk (125 pH) from mk to nk and Ck (375 fF) from nk to ground
* n0 is the near end (port near) and n40 the far end (port far)
.subckt lossy_line_40 near far
R1 near m1 2.500000000000e-01
L1 m1 n1 1.250000000000e-10
C1 n1 0 3.750000000000e-13
R2 n1 m2 2.500000000000e-01
L2 m2 n2 1.250000000000e-10
C2 n2 0 3.750000000000e-13
R3 n2 m3 2.500000000000e-01
L3 m3 n3 1.250000000000e-10
C3 n3 0 3.750000000000e-13
R4 n3 m4 2.500000000000e-01
L4 m4 n4 1.250000000000e-10
C4 n4 0 3.750000000000e-13
R5 n4 m5 2.500000000000e-01
L5 m5 n5 1.250000000000e-10
C5 n5 0 3.750000000000e-13
R6 n5 m6 2.500000000000e-01
L6 m6 n6 1.250000000000e-10
C6 n6 0 3.750000000000e-13
R7 n6 m7 2.500000000000e-01
L7 m7 n7 1.250000000000e-10
C7 n7 0 3.750000000000e-13
R8 n7 m8 2.500000000000e-01
L8 m8 n8 1.250000000000e-10
C8 n8 0 3.750000000000e-13
R9 n8 m9 2.500000000000e-01
L9 m9 n9 1.250000000000e-10
C9 n9 0 3.750000000000e-13
R10 n9 m10 2.500000000000e-01
L10 m10 n10 1.250000000000e-10
C10 n10 0 3.750000000000e-13
R11 n10 m11 2.500000000000e-01
L11 m11 n11 1.250000000000e-10
C11 n11 0 3.750000000000e-13
R12 n11 m12 2.500000000000e-01
L12 m12 n12 1.250000000000e-10
C12 n12 0 3.750000000000e-13
R13 n12 m13 2.500000000000e-01
L13 m13 n13 1.250000000000e-10
C13 n13 0 3.750000000000e-13
R14 n13 m14 2.500000000000e-01
L14 m14 n14 1.250000000000e-10
C14 n14 0 3.750000000000e-13
R15 n14 m15 2.500000000000e-01
L15 m15 n15 1.250000000000e-10
C15 n15 0 3.750000000000e-13
R16 n15 m16 2.500000000000e-01
L16 m16 n16 1.250000000000e-10
C16 n16 0 3.750000000000e-13
R17 n16 m17 2.500000000000e-01
L17 m17 n17 1.250000000000e-10
C17 n17 0 3.750000000000e-13
R18 n17 m18 2.500000000000e-01
L18 m18 n18 1.250000000000e-10
C18 n18 0 3.750000000000e-13
R19 n18 m19 2.500000000000e-01
L19 m19 n19 1.250000000000e-10
C19 n19 0 3.750000000000e-13
R20 n19 m20 2.500000000000e-01
L20 m20 n20 1.250000000000e-10
C20 n20 0 3.750000000000e-13
R21 n20 m21 2.500000000000e-01
L21 m21 n21 1.250000000000e-10
C21 n21 0 3.750000000000e-13
R22 n21 m22 2.500000000000e-01
L22 m22 n22 1.250000000000e-10
C22 n22 0 3.750000000000e-13
R23 n22 m23 2.500000000000e-01
L23 m23 n23 1.250000000000e-10
C23 n23 0 3.750000000000e-13
R24 n23 m24 2.500000000000e-01
L24 m24 n24 1.250000000000e-10
C24 n24 0 3.750000000000e-13
R25 n24 m25 2.500000000000e-01
L25 m25 n25 1.250000000000e-10
C25 n25 0 3.750000000000e-13
R26 n25 m26 2.500000000000e-01
L26 m26 n26 1.250000000000e-10
C26 n26 0 3.750000000000e-13
R27 n26 m27 2.500000000000e-01
L27 m27 n27 1.250000000000e-10
C27 n27 0 3.750000000000e-13
R28 n27 m28 2.500000000000e-01
L28 m28 n28 1.250000000000e-10
C28 n28 0 3.750000000000e-13
R29 n28 m29 2.500000000000e-01
L29 m29 n29 1.250000000000e-10
C29 n29 0 3.750000000000e-13
R30 n29 m30 2.500000000000e-01
L30 m30 n30 1.250000000000e-10
C30 n30 0 3.750000000000e-13
R31 n30 m31 2.500000000000e-01
L31 m31 n31 1.250000000000e-10
C31 n31 0 3.750000000000e-13
R32 n31 m32 2.500000000000e-01
L32 m32 n32 1.250000000000e-10
C32 n32 0 3.750000000000e-13
R33 n32 m33 2.500000000000e-01
L33 m33 n33 1.250000000000e-10
C33 n33 0 3.750000000000e-13
R34 n33 m34 2.500000000000e-01
L34 m34 n34 1.250000000000e-10
C34 n34 0 3.750000000000e-13
R35 n34 m35 2.500000000000e-01
L35 m35 n35 1.250000000000e-10
C35 n35 0 3.750000000000e-13
R36 n35 m36 2.500000000000e-01
L36 m36 n36 1.250000000000e-10
C36 n36 0 3.750000000000e-13
R37 n36 m37 2.500000000000e-01
L37 m37 n37 1.250000000000e-10
C37 n37 0 3.750000000000e-13
R38 n37 m38 2.500000000000e-01
L38 m38 n38 1.250000000000e-10
C38 n38 0 3.750000000000e-13
R39 n38 m39 2.500000000000e-01
L39 m39 n39 1.250000000000e-10
C39 n39 0 3.750000000000e-13
R40 n39 m40 2.500000000000e-01
L40 m40 far 1.250000000000e-10
C40 far 0 3.750000000000e-13
.ends lossy_line_40
