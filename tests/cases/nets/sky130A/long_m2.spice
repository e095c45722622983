* generator neroma.layout.extract: long_m2 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech version 1.0.493
* extraction style ngspice() variant nominal
* recipe neroma/layout/sky130A/long_m2.tcl
* piece p1 metal2 length 1000 um width 0.14 um segments 100 R 8.93e+02 C 7.79806e-14 sheet 0.125 expected 892.9
.subckt long_m2 near far
R1 near n1 8.93e+00
R2 n1 n2 8.93e+00
R3 n2 n3 8.93e+00
R4 n3 n4 8.93e+00
R5 n4 n5 8.93e+00
R6 n5 n6 8.93e+00
R7 n6 n7 8.93e+00
R8 n7 n8 8.93e+00
R9 n8 n9 8.93e+00
R10 n9 n10 8.93e+00
R11 n10 n11 8.93e+00
R12 n11 n12 8.93e+00
R13 n12 n13 8.93e+00
R14 n13 n14 8.93e+00
R15 n14 n15 8.93e+00
R16 n15 n16 8.93e+00
R17 n16 n17 8.93e+00
R18 n17 n18 8.93e+00
R19 n18 n19 8.93e+00
R20 n19 n20 8.93e+00
R21 n20 n21 8.93e+00
R22 n21 n22 8.93e+00
R23 n22 n23 8.93e+00
R24 n23 n24 8.93e+00
R25 n24 n25 8.93e+00
R26 n25 n26 8.93e+00
R27 n26 n27 8.93e+00
R28 n27 n28 8.93e+00
R29 n28 n29 8.93e+00
R30 n29 n30 8.93e+00
R31 n30 n31 8.93e+00
R32 n31 n32 8.93e+00
R33 n32 n33 8.93e+00
R34 n33 n34 8.93e+00
R35 n34 n35 8.93e+00
R36 n35 n36 8.93e+00
R37 n36 n37 8.93e+00
R38 n37 n38 8.93e+00
R39 n38 n39 8.93e+00
R40 n39 n40 8.93e+00
R41 n40 n41 8.93e+00
R42 n41 n42 8.93e+00
R43 n42 n43 8.93e+00
R44 n43 n44 8.93e+00
R45 n44 n45 8.93e+00
R46 n45 n46 8.93e+00
R47 n46 n47 8.93e+00
R48 n47 n48 8.93e+00
R49 n48 n49 8.93e+00
R50 n49 n50 8.93e+00
R51 n50 n51 8.93e+00
R52 n51 n52 8.93e+00
R53 n52 n53 8.93e+00
R54 n53 n54 8.93e+00
R55 n54 n55 8.93e+00
R56 n55 n56 8.93e+00
R57 n56 n57 8.93e+00
R58 n57 n58 8.93e+00
R59 n58 n59 8.93e+00
R60 n59 n60 8.93e+00
R61 n60 n61 8.93e+00
R62 n61 n62 8.93e+00
R63 n62 n63 8.93e+00
R64 n63 n64 8.93e+00
R65 n64 n65 8.93e+00
R66 n65 n66 8.93e+00
R67 n66 n67 8.93e+00
R68 n67 n68 8.93e+00
R69 n68 n69 8.93e+00
R70 n69 n70 8.93e+00
R71 n70 n71 8.93e+00
R72 n71 n72 8.93e+00
R73 n72 n73 8.93e+00
R74 n73 n74 8.93e+00
R75 n74 n75 8.93e+00
R76 n75 n76 8.93e+00
R77 n76 n77 8.93e+00
R78 n77 n78 8.93e+00
R79 n78 n79 8.93e+00
R80 n79 n80 8.93e+00
R81 n80 n81 8.93e+00
R82 n81 n82 8.93e+00
R83 n82 n83 8.93e+00
R84 n83 n84 8.93e+00
R85 n84 n85 8.93e+00
R86 n85 n86 8.93e+00
R87 n86 n87 8.93e+00
R88 n87 n88 8.93e+00
R89 n88 n89 8.93e+00
R90 n89 n90 8.93e+00
R91 n90 n91 8.93e+00
R92 n91 n92 8.93e+00
R93 n92 n93 8.93e+00
R94 n93 n94 8.93e+00
R95 n94 n95 8.93e+00
R96 n95 n96 8.93e+00
R97 n96 n97 8.93e+00
R98 n97 n98 8.93e+00
R99 n98 n99 8.93e+00
R100 n99 far 8.93e+00
C1 near 0 3.89903e-16
C2 n1 0 7.79806e-16
C3 n2 0 7.79806e-16
C4 n3 0 7.79806e-16
C5 n4 0 7.79806e-16
C6 n5 0 7.79806e-16
C7 n6 0 7.79806e-16
C8 n7 0 7.79806e-16
C9 n8 0 7.79806e-16
C10 n9 0 7.79806e-16
C11 n10 0 7.79806e-16
C12 n11 0 7.79806e-16
C13 n12 0 7.79806e-16
C14 n13 0 7.79806e-16
C15 n14 0 7.79806e-16
C16 n15 0 7.79806e-16
C17 n16 0 7.79806e-16
C18 n17 0 7.79806e-16
C19 n18 0 7.79806e-16
C20 n19 0 7.79806e-16
C21 n20 0 7.79806e-16
C22 n21 0 7.79806e-16
C23 n22 0 7.79806e-16
C24 n23 0 7.79806e-16
C25 n24 0 7.79806e-16
C26 n25 0 7.79806e-16
C27 n26 0 7.79806e-16
C28 n27 0 7.79806e-16
C29 n28 0 7.79806e-16
C30 n29 0 7.79806e-16
C31 n30 0 7.79806e-16
C32 n31 0 7.79806e-16
C33 n32 0 7.79806e-16
C34 n33 0 7.79806e-16
C35 n34 0 7.79806e-16
C36 n35 0 7.79806e-16
C37 n36 0 7.79806e-16
C38 n37 0 7.79806e-16
C39 n38 0 7.79806e-16
C40 n39 0 7.79806e-16
C41 n40 0 7.79806e-16
C42 n41 0 7.79806e-16
C43 n42 0 7.79806e-16
C44 n43 0 7.79806e-16
C45 n44 0 7.79806e-16
C46 n45 0 7.79806e-16
C47 n46 0 7.79806e-16
C48 n47 0 7.79806e-16
C49 n48 0 7.79806e-16
C50 n49 0 7.79806e-16
C51 n50 0 7.79806e-16
C52 n51 0 7.79806e-16
C53 n52 0 7.79806e-16
C54 n53 0 7.79806e-16
C55 n54 0 7.79806e-16
C56 n55 0 7.79806e-16
C57 n56 0 7.79806e-16
C58 n57 0 7.79806e-16
C59 n58 0 7.79806e-16
C60 n59 0 7.79806e-16
C61 n60 0 7.79806e-16
C62 n61 0 7.79806e-16
C63 n62 0 7.79806e-16
C64 n63 0 7.79806e-16
C65 n64 0 7.79806e-16
C66 n65 0 7.79806e-16
C67 n66 0 7.79806e-16
C68 n67 0 7.79806e-16
C69 n68 0 7.79806e-16
C70 n69 0 7.79806e-16
C71 n70 0 7.79806e-16
C72 n71 0 7.79806e-16
C73 n72 0 7.79806e-16
C74 n73 0 7.79806e-16
C75 n74 0 7.79806e-16
C76 n75 0 7.79806e-16
C77 n76 0 7.79806e-16
C78 n77 0 7.79806e-16
C79 n78 0 7.79806e-16
C80 n79 0 7.79806e-16
C81 n80 0 7.79806e-16
C82 n81 0 7.79806e-16
C83 n82 0 7.79806e-16
C84 n83 0 7.79806e-16
C85 n84 0 7.79806e-16
C86 n85 0 7.79806e-16
C87 n86 0 7.79806e-16
C88 n87 0 7.79806e-16
C89 n88 0 7.79806e-16
C90 n89 0 7.79806e-16
C91 n90 0 7.79806e-16
C92 n91 0 7.79806e-16
C93 n92 0 7.79806e-16
C94 n93 0 7.79806e-16
C95 n94 0 7.79806e-16
C96 n95 0 7.79806e-16
C97 n96 0 7.79806e-16
C98 n97 0 7.79806e-16
C99 n98 0 7.79806e-16
C100 n99 0 7.79806e-16
C101 far 0 3.89903e-16
.ends
