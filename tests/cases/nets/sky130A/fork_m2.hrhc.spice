* generator neroma.layout.extract: fork_m2 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech version 1.0.493
* extraction style ngspice(hrhc) variant hrhc
* recipe neroma/layout/sky130A/fork_m2.tcl
* piece p1 metal2 length 500 um width 0.14 um segments 50 R 5.18e+02 C 4.76879e-14 sheet 0.145 expected 517.9
* piece p2 metal2 length 300 um width 0.14 um segments 30 R 3.11e+02 C 2.86179e-14 sheet 0.145 expected 310.7
* piece p3 metal2 length 600 um width 0.14 um segments 60 R 6.21e+02 C 5.72229e-14 sheet 0.145 expected 621.4
.subckt fork_m2 near far1 far2
R1 near n1 1.036e+01
R2 n1 n2 1.036e+01
R3 n2 n3 1.036e+01
R4 n3 n4 1.036e+01
R5 n4 n5 1.036e+01
R6 n5 n6 1.036e+01
R7 n6 n7 1.036e+01
R8 n7 n8 1.036e+01
R9 n8 n9 1.036e+01
R10 n9 n10 1.036e+01
R11 n10 n11 1.036e+01
R12 n11 n12 1.036e+01
R13 n12 n13 1.036e+01
R14 n13 n14 1.036e+01
R15 n14 n15 1.036e+01
R16 n15 n16 1.036e+01
R17 n16 n17 1.036e+01
R18 n17 n18 1.036e+01
R19 n18 n19 1.036e+01
R20 n19 n20 1.036e+01
R21 n20 n21 1.036e+01
R22 n21 n22 1.036e+01
R23 n22 n23 1.036e+01
R24 n23 n24 1.036e+01
R25 n24 n25 1.036e+01
R26 n25 n26 1.036e+01
R27 n26 n27 1.036e+01
R28 n27 n28 1.036e+01
R29 n28 n29 1.036e+01
R30 n29 n30 1.036e+01
R31 n30 n31 1.036e+01
R32 n31 n32 1.036e+01
R33 n32 n33 1.036e+01
R34 n33 n34 1.036e+01
R35 n34 n35 1.036e+01
R36 n35 n36 1.036e+01
R37 n36 n37 1.036e+01
R38 n37 n38 1.036e+01
R39 n38 n39 1.036e+01
R40 n39 n40 1.036e+01
R41 n40 n41 1.036e+01
R42 n41 n42 1.036e+01
R43 n42 n43 1.036e+01
R44 n43 n44 1.036e+01
R45 n44 n45 1.036e+01
R46 n45 n46 1.036e+01
R47 n46 n47 1.036e+01
R48 n47 n48 1.036e+01
R49 n48 n49 1.036e+01
R50 n49 n50 1.036e+01
R51 n50 n51 1.036666666667e+01
R52 n51 n52 1.036666666667e+01
R53 n52 n53 1.036666666667e+01
R54 n53 n54 1.036666666667e+01
R55 n54 n55 1.036666666667e+01
R56 n55 n56 1.036666666667e+01
R57 n56 n57 1.036666666667e+01
R58 n57 n58 1.036666666667e+01
R59 n58 n59 1.036666666667e+01
R60 n59 n60 1.036666666667e+01
R61 n60 n61 1.036666666667e+01
R62 n61 n62 1.036666666667e+01
R63 n62 n63 1.036666666667e+01
R64 n63 n64 1.036666666667e+01
R65 n64 n65 1.036666666667e+01
R66 n65 n66 1.036666666667e+01
R67 n66 n67 1.036666666667e+01
R68 n67 n68 1.036666666667e+01
R69 n68 n69 1.036666666667e+01
R70 n69 n70 1.036666666667e+01
R71 n70 n71 1.036666666667e+01
R72 n71 n72 1.036666666667e+01
R73 n72 n73 1.036666666667e+01
R74 n73 n74 1.036666666667e+01
R75 n74 n75 1.036666666667e+01
R76 n75 n76 1.036666666667e+01
R77 n76 n77 1.036666666667e+01
R78 n77 n78 1.036666666667e+01
R79 n78 n79 1.036666666667e+01
R80 n79 far1 1.036666666667e+01
R81 n50 n80 1.035e+01
R82 n80 n81 1.035e+01
R83 n81 n82 1.035e+01
R84 n82 n83 1.035e+01
R85 n83 n84 1.035e+01
R86 n84 n85 1.035e+01
R87 n85 n86 1.035e+01
R88 n86 n87 1.035e+01
R89 n87 n88 1.035e+01
R90 n88 n89 1.035e+01
R91 n89 n90 1.035e+01
R92 n90 n91 1.035e+01
R93 n91 n92 1.035e+01
R94 n92 n93 1.035e+01
R95 n93 n94 1.035e+01
R96 n94 n95 1.035e+01
R97 n95 n96 1.035e+01
R98 n96 n97 1.035e+01
R99 n97 n98 1.035e+01
R100 n98 n99 1.035e+01
R101 n99 n100 1.035e+01
R102 n100 n101 1.035e+01
R103 n101 n102 1.035e+01
R104 n102 n103 1.035e+01
R105 n103 n104 1.035e+01
R106 n104 n105 1.035e+01
R107 n105 n106 1.035e+01
R108 n106 n107 1.035e+01
R109 n107 n108 1.035e+01
R110 n108 n109 1.035e+01
R111 n109 n110 1.035e+01
R112 n110 n111 1.035e+01
R113 n111 n112 1.035e+01
R114 n112 n113 1.035e+01
R115 n113 n114 1.035e+01
R116 n114 n115 1.035e+01
R117 n115 n116 1.035e+01
R118 n116 n117 1.035e+01
R119 n117 n118 1.035e+01
R120 n118 n119 1.035e+01
R121 n119 n120 1.035e+01
R122 n120 n121 1.035e+01
R123 n121 n122 1.035e+01
R124 n122 n123 1.035e+01
R125 n123 n124 1.035e+01
R126 n124 n125 1.035e+01
R127 n125 n126 1.035e+01
R128 n126 n127 1.035e+01
R129 n127 n128 1.035e+01
R130 n128 n129 1.035e+01
R131 n129 n130 1.035e+01
R132 n130 n131 1.035e+01
R133 n131 n132 1.035e+01
R134 n132 n133 1.035e+01
R135 n133 n134 1.035e+01
R136 n134 n135 1.035e+01
R137 n135 n136 1.035e+01
R138 n136 n137 1.035e+01
R139 n137 n138 1.035e+01
R140 n138 far2 1.035e+01
C1 near 0 4.76879e-16
C2 n1 0 9.53758e-16
C3 n2 0 9.53758e-16
C4 n3 0 9.53758e-16
C5 n4 0 9.53758e-16
C6 n5 0 9.53758e-16
C7 n6 0 9.53758e-16
C8 n7 0 9.53758e-16
C9 n8 0 9.53758e-16
C10 n9 0 9.53758e-16
C11 n10 0 9.53758e-16
C12 n11 0 9.53758e-16
C13 n12 0 9.53758e-16
C14 n13 0 9.53758e-16
C15 n14 0 9.53758e-16
C16 n15 0 9.53758e-16
C17 n16 0 9.53758e-16
C18 n17 0 9.53758e-16
C19 n18 0 9.53758e-16
C20 n19 0 9.53758e-16
C21 n20 0 9.53758e-16
C22 n21 0 9.53758e-16
C23 n22 0 9.53758e-16
C24 n23 0 9.53758e-16
C25 n24 0 9.53758e-16
C26 n25 0 9.53758e-16
C27 n26 0 9.53758e-16
C28 n27 0 9.53758e-16
C29 n28 0 9.53758e-16
C30 n29 0 9.53758e-16
C31 n30 0 9.53758e-16
C32 n31 0 9.53758e-16
C33 n32 0 9.53758e-16
C34 n33 0 9.53758e-16
C35 n34 0 9.53758e-16
C36 n35 0 9.53758e-16
C37 n36 0 9.53758e-16
C38 n37 0 9.53758e-16
C39 n38 0 9.53758e-16
C40 n39 0 9.53758e-16
C41 n40 0 9.53758e-16
C42 n41 0 9.53758e-16
C43 n42 0 9.53758e-16
C44 n43 0 9.53758e-16
C45 n44 0 9.53758e-16
C46 n45 0 9.53758e-16
C47 n46 0 9.53758e-16
C48 n47 0 9.53758e-16
C49 n48 0 9.53758e-16
C50 n49 0 9.53758e-16
C51 n50 0 1.4307015e-15
C52 n51 0 9.5393e-16
C53 n52 0 9.5393e-16
C54 n53 0 9.5393e-16
C55 n54 0 9.5393e-16
C56 n55 0 9.5393e-16
C57 n56 0 9.5393e-16
C58 n57 0 9.5393e-16
C59 n58 0 9.5393e-16
C60 n59 0 9.5393e-16
C61 n60 0 9.5393e-16
C62 n61 0 9.5393e-16
C63 n62 0 9.5393e-16
C64 n63 0 9.5393e-16
C65 n64 0 9.5393e-16
C66 n65 0 9.5393e-16
C67 n66 0 9.5393e-16
C68 n67 0 9.5393e-16
C69 n68 0 9.5393e-16
C70 n69 0 9.5393e-16
C71 n70 0 9.5393e-16
C72 n71 0 9.5393e-16
C73 n72 0 9.5393e-16
C74 n73 0 9.5393e-16
C75 n74 0 9.5393e-16
C76 n75 0 9.5393e-16
C77 n76 0 9.5393e-16
C78 n77 0 9.5393e-16
C79 n78 0 9.5393e-16
C80 n79 0 9.5393e-16
C81 far1 0 4.76965e-16
C82 n80 0 9.53715e-16
C83 n81 0 9.53715e-16
C84 n82 0 9.53715e-16
C85 n83 0 9.53715e-16
C86 n84 0 9.53715e-16
C87 n85 0 9.53715e-16
C88 n86 0 9.53715e-16
C89 n87 0 9.53715e-16
C90 n88 0 9.53715e-16
C91 n89 0 9.53715e-16
C92 n90 0 9.53715e-16
C93 n91 0 9.53715e-16
C94 n92 0 9.53715e-16
C95 n93 0 9.53715e-16
C96 n94 0 9.53715e-16
C97 n95 0 9.53715e-16
C98 n96 0 9.53715e-16
C99 n97 0 9.53715e-16
C100 n98 0 9.53715e-16
C101 n99 0 9.53715e-16
C102 n100 0 9.53715e-16
C103 n101 0 9.53715e-16
C104 n102 0 9.53715e-16
C105 n103 0 9.53715e-16
C106 n104 0 9.53715e-16
C107 n105 0 9.53715e-16
C108 n106 0 9.53715e-16
C109 n107 0 9.53715e-16
C110 n108 0 9.53715e-16
C111 n109 0 9.53715e-16
C112 n110 0 9.53715e-16
C113 n111 0 9.53715e-16
C114 n112 0 9.53715e-16
C115 n113 0 9.53715e-16
C116 n114 0 9.53715e-16
C117 n115 0 9.53715e-16
C118 n116 0 9.53715e-16
C119 n117 0 9.53715e-16
C120 n118 0 9.53715e-16
C121 n119 0 9.53715e-16
C122 n120 0 9.53715e-16
C123 n121 0 9.53715e-16
C124 n122 0 9.53715e-16
C125 n123 0 9.53715e-16
C126 n124 0 9.53715e-16
C127 n125 0 9.53715e-16
C128 n126 0 9.53715e-16
C129 n127 0 9.53715e-16
C130 n128 0 9.53715e-16
C131 n129 0 9.53715e-16
C132 n130 0 9.53715e-16
C133 n131 0 9.53715e-16
C134 n132 0 9.53715e-16
C135 n133 0 9.53715e-16
C136 n134 0 9.53715e-16
C137 n135 0 9.53715e-16
C138 n136 0 9.53715e-16
C139 n137 0 9.53715e-16
C140 n138 0 9.53715e-16
C141 far2 0 4.768575e-16
.ends
