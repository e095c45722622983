* generator neroma.layout.extract: fork_m2 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech version 1.0.0
* extraction style ngspice(lrlc) variant lrlc
* recipe neroma/layout/ihp-sg13g2/fork_m2.tcl
* piece p1 metal2 length 500 um width 0.2 um segments 50 R 1.83e+02 C 3.32033e-14 sheet 0.073 expected 182.5
* piece p2 metal2 length 300 um width 0.2 um segments 30 R 1.1e+02 C 1.9927e-14 sheet 0.073 expected 109.5
* piece p3 metal2 length 600 um width 0.2 um segments 60 R 2.19e+02 C 3.98414e-14 sheet 0.073 expected 219.0
.subckt fork_m2 near far1 far2
R1 near n1 3.66e+00
R2 n1 n2 3.66e+00
R3 n2 n3 3.66e+00
R4 n3 n4 3.66e+00
R5 n4 n5 3.66e+00
R6 n5 n6 3.66e+00
R7 n6 n7 3.66e+00
R8 n7 n8 3.66e+00
R9 n8 n9 3.66e+00
R10 n9 n10 3.66e+00
R11 n10 n11 3.66e+00
R12 n11 n12 3.66e+00
R13 n12 n13 3.66e+00
R14 n13 n14 3.66e+00
R15 n14 n15 3.66e+00
R16 n15 n16 3.66e+00
R17 n16 n17 3.66e+00
R18 n17 n18 3.66e+00
R19 n18 n19 3.66e+00
R20 n19 n20 3.66e+00
R21 n20 n21 3.66e+00
R22 n21 n22 3.66e+00
R23 n22 n23 3.66e+00
R24 n23 n24 3.66e+00
R25 n24 n25 3.66e+00
R26 n25 n26 3.66e+00
R27 n26 n27 3.66e+00
R28 n27 n28 3.66e+00
R29 n28 n29 3.66e+00
R30 n29 n30 3.66e+00
R31 n30 n31 3.66e+00
R32 n31 n32 3.66e+00
R33 n32 n33 3.66e+00
R34 n33 n34 3.66e+00
R35 n34 n35 3.66e+00
R36 n35 n36 3.66e+00
R37 n36 n37 3.66e+00
R38 n37 n38 3.66e+00
R39 n38 n39 3.66e+00
R40 n39 n40 3.66e+00
R41 n40 n41 3.66e+00
R42 n41 n42 3.66e+00
R43 n42 n43 3.66e+00
R44 n43 n44 3.66e+00
R45 n44 n45 3.66e+00
R46 n45 n46 3.66e+00
R47 n46 n47 3.66e+00
R48 n47 n48 3.66e+00
R49 n48 n49 3.66e+00
R50 n49 n50 3.66e+00
R51 n50 n51 3.66666666667e+00
R52 n51 n52 3.66666666667e+00
R53 n52 n53 3.66666666667e+00
R54 n53 n54 3.66666666667e+00
R55 n54 n55 3.66666666667e+00
R56 n55 n56 3.66666666667e+00
R57 n56 n57 3.66666666667e+00
R58 n57 n58 3.66666666667e+00
R59 n58 n59 3.66666666667e+00
R60 n59 n60 3.66666666667e+00
R61 n60 n61 3.66666666667e+00
R62 n61 n62 3.66666666667e+00
R63 n62 n63 3.66666666667e+00
R64 n63 n64 3.66666666667e+00
R65 n64 n65 3.66666666667e+00
R66 n65 n66 3.66666666667e+00
R67 n66 n67 3.66666666667e+00
R68 n67 n68 3.66666666667e+00
R69 n68 n69 3.66666666667e+00
R70 n69 n70 3.66666666667e+00
R71 n70 n71 3.66666666667e+00
R72 n71 n72 3.66666666667e+00
R73 n72 n73 3.66666666667e+00
R74 n73 n74 3.66666666667e+00
R75 n74 n75 3.66666666667e+00
R76 n75 n76 3.66666666667e+00
R77 n76 n77 3.66666666667e+00
R78 n77 n78 3.66666666667e+00
R79 n78 n79 3.66666666667e+00
R80 n79 far1 3.66666666667e+00
R81 n50 n80 3.65e+00
R82 n80 n81 3.65e+00
R83 n81 n82 3.65e+00
R84 n82 n83 3.65e+00
R85 n83 n84 3.65e+00
R86 n84 n85 3.65e+00
R87 n85 n86 3.65e+00
R88 n86 n87 3.65e+00
R89 n87 n88 3.65e+00
R90 n88 n89 3.65e+00
R91 n89 n90 3.65e+00
R92 n90 n91 3.65e+00
R93 n91 n92 3.65e+00
R94 n92 n93 3.65e+00
R95 n93 n94 3.65e+00
R96 n94 n95 3.65e+00
R97 n95 n96 3.65e+00
R98 n96 n97 3.65e+00
R99 n97 n98 3.65e+00
R100 n98 n99 3.65e+00
R101 n99 n100 3.65e+00
R102 n100 n101 3.65e+00
R103 n101 n102 3.65e+00
R104 n102 n103 3.65e+00
R105 n103 n104 3.65e+00
R106 n104 n105 3.65e+00
R107 n105 n106 3.65e+00
R108 n106 n107 3.65e+00
R109 n107 n108 3.65e+00
R110 n108 n109 3.65e+00
R111 n109 n110 3.65e+00
R112 n110 n111 3.65e+00
R113 n111 n112 3.65e+00
R114 n112 n113 3.65e+00
R115 n113 n114 3.65e+00
R116 n114 n115 3.65e+00
R117 n115 n116 3.65e+00
R118 n116 n117 3.65e+00
R119 n117 n118 3.65e+00
R120 n118 n119 3.65e+00
R121 n119 n120 3.65e+00
R122 n120 n121 3.65e+00
R123 n121 n122 3.65e+00
R124 n122 n123 3.65e+00
R125 n123 n124 3.65e+00
R126 n124 n125 3.65e+00
R127 n125 n126 3.65e+00
R128 n126 n127 3.65e+00
R129 n127 n128 3.65e+00
R130 n128 n129 3.65e+00
R131 n129 n130 3.65e+00
R132 n130 n131 3.65e+00
R133 n131 n132 3.65e+00
R134 n132 n133 3.65e+00
R135 n133 n134 3.65e+00
R136 n134 n135 3.65e+00
R137 n135 n136 3.65e+00
R138 n136 n137 3.65e+00
R139 n137 n138 3.65e+00
R140 n138 far2 3.65e+00
C1 near 0 3.32033e-16
C2 n1 0 6.64066e-16
C3 n2 0 6.64066e-16
C4 n3 0 6.64066e-16
C5 n4 0 6.64066e-16
C6 n5 0 6.64066e-16
C7 n6 0 6.64066e-16
C8 n7 0 6.64066e-16
C9 n8 0 6.64066e-16
C10 n9 0 6.64066e-16
C11 n10 0 6.64066e-16
C12 n11 0 6.64066e-16
C13 n12 0 6.64066e-16
C14 n13 0 6.64066e-16
C15 n14 0 6.64066e-16
C16 n15 0 6.64066e-16
C17 n16 0 6.64066e-16
C18 n17 0 6.64066e-16
C19 n18 0 6.64066e-16
C20 n19 0 6.64066e-16
C21 n20 0 6.64066e-16
C22 n21 0 6.64066e-16
C23 n22 0 6.64066e-16
C24 n23 0 6.64066e-16
C25 n24 0 6.64066e-16
C26 n25 0 6.64066e-16
C27 n26 0 6.64066e-16
C28 n27 0 6.64066e-16
C29 n28 0 6.64066e-16
C30 n29 0 6.64066e-16
C31 n30 0 6.64066e-16
C32 n31 0 6.64066e-16
C33 n32 0 6.64066e-16
C34 n33 0 6.64066e-16
C35 n34 0 6.64066e-16
C36 n35 0 6.64066e-16
C37 n36 0 6.64066e-16
C38 n37 0 6.64066e-16
C39 n38 0 6.64066e-16
C40 n39 0 6.64066e-16
C41 n40 0 6.64066e-16
C42 n41 0 6.64066e-16
C43 n42 0 6.64066e-16
C44 n43 0 6.64066e-16
C45 n44 0 6.64066e-16
C46 n45 0 6.64066e-16
C47 n46 0 6.64066e-16
C48 n47 0 6.64066e-16
C49 n48 0 6.64066e-16
C50 n49 0 6.64066e-16
C51 n50 0 9.96161333333e-16
C52 n51 0 6.64233333333e-16
C53 n52 0 6.64233333333e-16
C54 n53 0 6.64233333333e-16
C55 n54 0 6.64233333333e-16
C56 n55 0 6.64233333333e-16
C57 n56 0 6.64233333333e-16
C58 n57 0 6.64233333333e-16
C59 n58 0 6.64233333333e-16
C60 n59 0 6.64233333333e-16
C61 n60 0 6.64233333333e-16
C62 n61 0 6.64233333333e-16
C63 n62 0 6.64233333333e-16
C64 n63 0 6.64233333333e-16
C65 n64 0 6.64233333333e-16
C66 n65 0 6.64233333333e-16
C67 n66 0 6.64233333333e-16
C68 n67 0 6.64233333333e-16
C69 n68 0 6.64233333333e-16
C70 n69 0 6.64233333333e-16
C71 n70 0 6.64233333333e-16
C72 n71 0 6.64233333333e-16
C73 n72 0 6.64233333333e-16
C74 n73 0 6.64233333333e-16
C75 n74 0 6.64233333333e-16
C76 n75 0 6.64233333333e-16
C77 n76 0 6.64233333333e-16
C78 n77 0 6.64233333333e-16
C79 n78 0 6.64233333333e-16
C80 n79 0 6.64233333333e-16
C81 far1 0 3.321166666667e-16
C82 n80 0 6.64023333333e-16
C83 n81 0 6.64023333333e-16
C84 n82 0 6.64023333333e-16
C85 n83 0 6.64023333333e-16
C86 n84 0 6.64023333333e-16
C87 n85 0 6.64023333333e-16
C88 n86 0 6.64023333333e-16
C89 n87 0 6.64023333333e-16
C90 n88 0 6.64023333333e-16
C91 n89 0 6.64023333333e-16
C92 n90 0 6.64023333333e-16
C93 n91 0 6.64023333333e-16
C94 n92 0 6.64023333333e-16
C95 n93 0 6.64023333333e-16
C96 n94 0 6.64023333333e-16
C97 n95 0 6.64023333333e-16
C98 n96 0 6.64023333333e-16
C99 n97 0 6.64023333333e-16
C100 n98 0 6.64023333333e-16
C101 n99 0 6.64023333333e-16
C102 n100 0 6.64023333333e-16
C103 n101 0 6.64023333333e-16
C104 n102 0 6.64023333333e-16
C105 n103 0 6.64023333333e-16
C106 n104 0 6.64023333333e-16
C107 n105 0 6.64023333333e-16
C108 n106 0 6.64023333333e-16
C109 n107 0 6.64023333333e-16
C110 n108 0 6.64023333333e-16
C111 n109 0 6.64023333333e-16
C112 n110 0 6.64023333333e-16
C113 n111 0 6.64023333333e-16
C114 n112 0 6.64023333333e-16
C115 n113 0 6.64023333333e-16
C116 n114 0 6.64023333333e-16
C117 n115 0 6.64023333333e-16
C118 n116 0 6.64023333333e-16
C119 n117 0 6.64023333333e-16
C120 n118 0 6.64023333333e-16
C121 n119 0 6.64023333333e-16
C122 n120 0 6.64023333333e-16
C123 n121 0 6.64023333333e-16
C124 n122 0 6.64023333333e-16
C125 n123 0 6.64023333333e-16
C126 n124 0 6.64023333333e-16
C127 n125 0 6.64023333333e-16
C128 n126 0 6.64023333333e-16
C129 n127 0 6.64023333333e-16
C130 n128 0 6.64023333333e-16
C131 n129 0 6.64023333333e-16
C132 n130 0 6.64023333333e-16
C133 n131 0 6.64023333333e-16
C134 n132 0 6.64023333333e-16
C135 n133 0 6.64023333333e-16
C136 n134 0 6.64023333333e-16
C137 n135 0 6.64023333333e-16
C138 n136 0 6.64023333333e-16
C139 n137 0 6.64023333333e-16
C140 n138 0 6.64023333333e-16
C141 far2 0 3.320116666667e-16
.ends
