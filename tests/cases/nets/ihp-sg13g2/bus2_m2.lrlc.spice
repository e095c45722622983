* generator neroma.layout.extract: bus2_m2 distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech version 1.0.0
* extraction style ngspice(lrlc) variant lrlc
* recipe neroma/layout/ihp-sg13g2/bus2_m2.tcl
* piece agg metal2 length 1000 um width 0.2 um segments 100 R 3.65e+02 C 3.62851e-14 sheet 0.073 expected 365.0
* piece vic metal2 length 1000 um width 0.2 um segments 100 R 3.65e+02 C 3.62851e-14 sheet 0.073 expected 365.0
* coupling agg vic spacing 0.21 um C 2.03572e-13
.subckt bus2_m2 agg_near agg_far vic_near vic_far
R1 agg_near agg_n1 3.65e+00
R2 agg_n1 agg_n2 3.65e+00
R3 agg_n2 agg_n3 3.65e+00
R4 agg_n3 agg_n4 3.65e+00
R5 agg_n4 agg_n5 3.65e+00
R6 agg_n5 agg_n6 3.65e+00
R7 agg_n6 agg_n7 3.65e+00
R8 agg_n7 agg_n8 3.65e+00
R9 agg_n8 agg_n9 3.65e+00
R10 agg_n9 agg_n10 3.65e+00
R11 agg_n10 agg_n11 3.65e+00
R12 agg_n11 agg_n12 3.65e+00
R13 agg_n12 agg_n13 3.65e+00
R14 agg_n13 agg_n14 3.65e+00
R15 agg_n14 agg_n15 3.65e+00
R16 agg_n15 agg_n16 3.65e+00
R17 agg_n16 agg_n17 3.65e+00
R18 agg_n17 agg_n18 3.65e+00
R19 agg_n18 agg_n19 3.65e+00
R20 agg_n19 agg_n20 3.65e+00
R21 agg_n20 agg_n21 3.65e+00
R22 agg_n21 agg_n22 3.65e+00
R23 agg_n22 agg_n23 3.65e+00
R24 agg_n23 agg_n24 3.65e+00
R25 agg_n24 agg_n25 3.65e+00
R26 agg_n25 agg_n26 3.65e+00
R27 agg_n26 agg_n27 3.65e+00
R28 agg_n27 agg_n28 3.65e+00
R29 agg_n28 agg_n29 3.65e+00
R30 agg_n29 agg_n30 3.65e+00
R31 agg_n30 agg_n31 3.65e+00
R32 agg_n31 agg_n32 3.65e+00
R33 agg_n32 agg_n33 3.65e+00
R34 agg_n33 agg_n34 3.65e+00
R35 agg_n34 agg_n35 3.65e+00
R36 agg_n35 agg_n36 3.65e+00
R37 agg_n36 agg_n37 3.65e+00
R38 agg_n37 agg_n38 3.65e+00
R39 agg_n38 agg_n39 3.65e+00
R40 agg_n39 agg_n40 3.65e+00
R41 agg_n40 agg_n41 3.65e+00
R42 agg_n41 agg_n42 3.65e+00
R43 agg_n42 agg_n43 3.65e+00
R44 agg_n43 agg_n44 3.65e+00
R45 agg_n44 agg_n45 3.65e+00
R46 agg_n45 agg_n46 3.65e+00
R47 agg_n46 agg_n47 3.65e+00
R48 agg_n47 agg_n48 3.65e+00
R49 agg_n48 agg_n49 3.65e+00
R50 agg_n49 agg_n50 3.65e+00
R51 agg_n50 agg_n51 3.65e+00
R52 agg_n51 agg_n52 3.65e+00
R53 agg_n52 agg_n53 3.65e+00
R54 agg_n53 agg_n54 3.65e+00
R55 agg_n54 agg_n55 3.65e+00
R56 agg_n55 agg_n56 3.65e+00
R57 agg_n56 agg_n57 3.65e+00
R58 agg_n57 agg_n58 3.65e+00
R59 agg_n58 agg_n59 3.65e+00
R60 agg_n59 agg_n60 3.65e+00
R61 agg_n60 agg_n61 3.65e+00
R62 agg_n61 agg_n62 3.65e+00
R63 agg_n62 agg_n63 3.65e+00
R64 agg_n63 agg_n64 3.65e+00
R65 agg_n64 agg_n65 3.65e+00
R66 agg_n65 agg_n66 3.65e+00
R67 agg_n66 agg_n67 3.65e+00
R68 agg_n67 agg_n68 3.65e+00
R69 agg_n68 agg_n69 3.65e+00
R70 agg_n69 agg_n70 3.65e+00
R71 agg_n70 agg_n71 3.65e+00
R72 agg_n71 agg_n72 3.65e+00
R73 agg_n72 agg_n73 3.65e+00
R74 agg_n73 agg_n74 3.65e+00
R75 agg_n74 agg_n75 3.65e+00
R76 agg_n75 agg_n76 3.65e+00
R77 agg_n76 agg_n77 3.65e+00
R78 agg_n77 agg_n78 3.65e+00
R79 agg_n78 agg_n79 3.65e+00
R80 agg_n79 agg_n80 3.65e+00
R81 agg_n80 agg_n81 3.65e+00
R82 agg_n81 agg_n82 3.65e+00
R83 agg_n82 agg_n83 3.65e+00
R84 agg_n83 agg_n84 3.65e+00
R85 agg_n84 agg_n85 3.65e+00
R86 agg_n85 agg_n86 3.65e+00
R87 agg_n86 agg_n87 3.65e+00
R88 agg_n87 agg_n88 3.65e+00
R89 agg_n88 agg_n89 3.65e+00
R90 agg_n89 agg_n90 3.65e+00
R91 agg_n90 agg_n91 3.65e+00
R92 agg_n91 agg_n92 3.65e+00
R93 agg_n92 agg_n93 3.65e+00
R94 agg_n93 agg_n94 3.65e+00
R95 agg_n94 agg_n95 3.65e+00
R96 agg_n95 agg_n96 3.65e+00
R97 agg_n96 agg_n97 3.65e+00
R98 agg_n97 agg_n98 3.65e+00
R99 agg_n98 agg_n99 3.65e+00
R100 agg_n99 agg_far 3.65e+00
R101 vic_near vic_n1 3.65e+00
R102 vic_n1 vic_n2 3.65e+00
R103 vic_n2 vic_n3 3.65e+00
R104 vic_n3 vic_n4 3.65e+00
R105 vic_n4 vic_n5 3.65e+00
R106 vic_n5 vic_n6 3.65e+00
R107 vic_n6 vic_n7 3.65e+00
R108 vic_n7 vic_n8 3.65e+00
R109 vic_n8 vic_n9 3.65e+00
R110 vic_n9 vic_n10 3.65e+00
R111 vic_n10 vic_n11 3.65e+00
R112 vic_n11 vic_n12 3.65e+00
R113 vic_n12 vic_n13 3.65e+00
R114 vic_n13 vic_n14 3.65e+00
R115 vic_n14 vic_n15 3.65e+00
R116 vic_n15 vic_n16 3.65e+00
R117 vic_n16 vic_n17 3.65e+00
R118 vic_n17 vic_n18 3.65e+00
R119 vic_n18 vic_n19 3.65e+00
R120 vic_n19 vic_n20 3.65e+00
R121 vic_n20 vic_n21 3.65e+00
R122 vic_n21 vic_n22 3.65e+00
R123 vic_n22 vic_n23 3.65e+00
R124 vic_n23 vic_n24 3.65e+00
R125 vic_n24 vic_n25 3.65e+00
R126 vic_n25 vic_n26 3.65e+00
R127 vic_n26 vic_n27 3.65e+00
R128 vic_n27 vic_n28 3.65e+00
R129 vic_n28 vic_n29 3.65e+00
R130 vic_n29 vic_n30 3.65e+00
R131 vic_n30 vic_n31 3.65e+00
R132 vic_n31 vic_n32 3.65e+00
R133 vic_n32 vic_n33 3.65e+00
R134 vic_n33 vic_n34 3.65e+00
R135 vic_n34 vic_n35 3.65e+00
R136 vic_n35 vic_n36 3.65e+00
R137 vic_n36 vic_n37 3.65e+00
R138 vic_n37 vic_n38 3.65e+00
R139 vic_n38 vic_n39 3.65e+00
R140 vic_n39 vic_n40 3.65e+00
R141 vic_n40 vic_n41 3.65e+00
R142 vic_n41 vic_n42 3.65e+00
R143 vic_n42 vic_n43 3.65e+00
R144 vic_n43 vic_n44 3.65e+00
R145 vic_n44 vic_n45 3.65e+00
R146 vic_n45 vic_n46 3.65e+00
R147 vic_n46 vic_n47 3.65e+00
R148 vic_n47 vic_n48 3.65e+00
R149 vic_n48 vic_n49 3.65e+00
R150 vic_n49 vic_n50 3.65e+00
R151 vic_n50 vic_n51 3.65e+00
R152 vic_n51 vic_n52 3.65e+00
R153 vic_n52 vic_n53 3.65e+00
R154 vic_n53 vic_n54 3.65e+00
R155 vic_n54 vic_n55 3.65e+00
R156 vic_n55 vic_n56 3.65e+00
R157 vic_n56 vic_n57 3.65e+00
R158 vic_n57 vic_n58 3.65e+00
R159 vic_n58 vic_n59 3.65e+00
R160 vic_n59 vic_n60 3.65e+00
R161 vic_n60 vic_n61 3.65e+00
R162 vic_n61 vic_n62 3.65e+00
R163 vic_n62 vic_n63 3.65e+00
R164 vic_n63 vic_n64 3.65e+00
R165 vic_n64 vic_n65 3.65e+00
R166 vic_n65 vic_n66 3.65e+00
R167 vic_n66 vic_n67 3.65e+00
R168 vic_n67 vic_n68 3.65e+00
R169 vic_n68 vic_n69 3.65e+00
R170 vic_n69 vic_n70 3.65e+00
R171 vic_n70 vic_n71 3.65e+00
R172 vic_n71 vic_n72 3.65e+00
R173 vic_n72 vic_n73 3.65e+00
R174 vic_n73 vic_n74 3.65e+00
R175 vic_n74 vic_n75 3.65e+00
R176 vic_n75 vic_n76 3.65e+00
R177 vic_n76 vic_n77 3.65e+00
R178 vic_n77 vic_n78 3.65e+00
R179 vic_n78 vic_n79 3.65e+00
R180 vic_n79 vic_n80 3.65e+00
R181 vic_n80 vic_n81 3.65e+00
R182 vic_n81 vic_n82 3.65e+00
R183 vic_n82 vic_n83 3.65e+00
R184 vic_n83 vic_n84 3.65e+00
R185 vic_n84 vic_n85 3.65e+00
R186 vic_n85 vic_n86 3.65e+00
R187 vic_n86 vic_n87 3.65e+00
R188 vic_n87 vic_n88 3.65e+00
R189 vic_n88 vic_n89 3.65e+00
R190 vic_n89 vic_n90 3.65e+00
R191 vic_n90 vic_n91 3.65e+00
R192 vic_n91 vic_n92 3.65e+00
R193 vic_n92 vic_n93 3.65e+00
R194 vic_n93 vic_n94 3.65e+00
R195 vic_n94 vic_n95 3.65e+00
R196 vic_n95 vic_n96 3.65e+00
R197 vic_n96 vic_n97 3.65e+00
R198 vic_n97 vic_n98 3.65e+00
R199 vic_n98 vic_n99 3.65e+00
R200 vic_n99 vic_far 3.65e+00
C1 agg_near 0 1.814255e-16
C2 agg_n1 0 3.62851e-16
C3 agg_n2 0 3.62851e-16
C4 agg_n3 0 3.62851e-16
C5 agg_n4 0 3.62851e-16
C6 agg_n5 0 3.62851e-16
C7 agg_n6 0 3.62851e-16
C8 agg_n7 0 3.62851e-16
C9 agg_n8 0 3.62851e-16
C10 agg_n9 0 3.62851e-16
C11 agg_n10 0 3.62851e-16
C12 agg_n11 0 3.62851e-16
C13 agg_n12 0 3.62851e-16
C14 agg_n13 0 3.62851e-16
C15 agg_n14 0 3.62851e-16
C16 agg_n15 0 3.62851e-16
C17 agg_n16 0 3.62851e-16
C18 agg_n17 0 3.62851e-16
C19 agg_n18 0 3.62851e-16
C20 agg_n19 0 3.62851e-16
C21 agg_n20 0 3.62851e-16
C22 agg_n21 0 3.62851e-16
C23 agg_n22 0 3.62851e-16
C24 agg_n23 0 3.62851e-16
C25 agg_n24 0 3.62851e-16
C26 agg_n25 0 3.62851e-16
C27 agg_n26 0 3.62851e-16
C28 agg_n27 0 3.62851e-16
C29 agg_n28 0 3.62851e-16
C30 agg_n29 0 3.62851e-16
C31 agg_n30 0 3.62851e-16
C32 agg_n31 0 3.62851e-16
C33 agg_n32 0 3.62851e-16
C34 agg_n33 0 3.62851e-16
C35 agg_n34 0 3.62851e-16
C36 agg_n35 0 3.62851e-16
C37 agg_n36 0 3.62851e-16
C38 agg_n37 0 3.62851e-16
C39 agg_n38 0 3.62851e-16
C40 agg_n39 0 3.62851e-16
C41 agg_n40 0 3.62851e-16
C42 agg_n41 0 3.62851e-16
C43 agg_n42 0 3.62851e-16
C44 agg_n43 0 3.62851e-16
C45 agg_n44 0 3.62851e-16
C46 agg_n45 0 3.62851e-16
C47 agg_n46 0 3.62851e-16
C48 agg_n47 0 3.62851e-16
C49 agg_n48 0 3.62851e-16
C50 agg_n49 0 3.62851e-16
C51 agg_n50 0 3.62851e-16
C52 agg_n51 0 3.62851e-16
C53 agg_n52 0 3.62851e-16
C54 agg_n53 0 3.62851e-16
C55 agg_n54 0 3.62851e-16
C56 agg_n55 0 3.62851e-16
C57 agg_n56 0 3.62851e-16
C58 agg_n57 0 3.62851e-16
C59 agg_n58 0 3.62851e-16
C60 agg_n59 0 3.62851e-16
C61 agg_n60 0 3.62851e-16
C62 agg_n61 0 3.62851e-16
C63 agg_n62 0 3.62851e-16
C64 agg_n63 0 3.62851e-16
C65 agg_n64 0 3.62851e-16
C66 agg_n65 0 3.62851e-16
C67 agg_n66 0 3.62851e-16
C68 agg_n67 0 3.62851e-16
C69 agg_n68 0 3.62851e-16
C70 agg_n69 0 3.62851e-16
C71 agg_n70 0 3.62851e-16
C72 agg_n71 0 3.62851e-16
C73 agg_n72 0 3.62851e-16
C74 agg_n73 0 3.62851e-16
C75 agg_n74 0 3.62851e-16
C76 agg_n75 0 3.62851e-16
C77 agg_n76 0 3.62851e-16
C78 agg_n77 0 3.62851e-16
C79 agg_n78 0 3.62851e-16
C80 agg_n79 0 3.62851e-16
C81 agg_n80 0 3.62851e-16
C82 agg_n81 0 3.62851e-16
C83 agg_n82 0 3.62851e-16
C84 agg_n83 0 3.62851e-16
C85 agg_n84 0 3.62851e-16
C86 agg_n85 0 3.62851e-16
C87 agg_n86 0 3.62851e-16
C88 agg_n87 0 3.62851e-16
C89 agg_n88 0 3.62851e-16
C90 agg_n89 0 3.62851e-16
C91 agg_n90 0 3.62851e-16
C92 agg_n91 0 3.62851e-16
C93 agg_n92 0 3.62851e-16
C94 agg_n93 0 3.62851e-16
C95 agg_n94 0 3.62851e-16
C96 agg_n95 0 3.62851e-16
C97 agg_n96 0 3.62851e-16
C98 agg_n97 0 3.62851e-16
C99 agg_n98 0 3.62851e-16
C100 agg_n99 0 3.62851e-16
C101 agg_far 0 1.814255e-16
C102 vic_near 0 1.814255e-16
C103 vic_n1 0 3.62851e-16
C104 vic_n2 0 3.62851e-16
C105 vic_n3 0 3.62851e-16
C106 vic_n4 0 3.62851e-16
C107 vic_n5 0 3.62851e-16
C108 vic_n6 0 3.62851e-16
C109 vic_n7 0 3.62851e-16
C110 vic_n8 0 3.62851e-16
C111 vic_n9 0 3.62851e-16
C112 vic_n10 0 3.62851e-16
C113 vic_n11 0 3.62851e-16
C114 vic_n12 0 3.62851e-16
C115 vic_n13 0 3.62851e-16
C116 vic_n14 0 3.62851e-16
C117 vic_n15 0 3.62851e-16
C118 vic_n16 0 3.62851e-16
C119 vic_n17 0 3.62851e-16
C120 vic_n18 0 3.62851e-16
C121 vic_n19 0 3.62851e-16
C122 vic_n20 0 3.62851e-16
C123 vic_n21 0 3.62851e-16
C124 vic_n22 0 3.62851e-16
C125 vic_n23 0 3.62851e-16
C126 vic_n24 0 3.62851e-16
C127 vic_n25 0 3.62851e-16
C128 vic_n26 0 3.62851e-16
C129 vic_n27 0 3.62851e-16
C130 vic_n28 0 3.62851e-16
C131 vic_n29 0 3.62851e-16
C132 vic_n30 0 3.62851e-16
C133 vic_n31 0 3.62851e-16
C134 vic_n32 0 3.62851e-16
C135 vic_n33 0 3.62851e-16
C136 vic_n34 0 3.62851e-16
C137 vic_n35 0 3.62851e-16
C138 vic_n36 0 3.62851e-16
C139 vic_n37 0 3.62851e-16
C140 vic_n38 0 3.62851e-16
C141 vic_n39 0 3.62851e-16
C142 vic_n40 0 3.62851e-16
C143 vic_n41 0 3.62851e-16
C144 vic_n42 0 3.62851e-16
C145 vic_n43 0 3.62851e-16
C146 vic_n44 0 3.62851e-16
C147 vic_n45 0 3.62851e-16
C148 vic_n46 0 3.62851e-16
C149 vic_n47 0 3.62851e-16
C150 vic_n48 0 3.62851e-16
C151 vic_n49 0 3.62851e-16
C152 vic_n50 0 3.62851e-16
C153 vic_n51 0 3.62851e-16
C154 vic_n52 0 3.62851e-16
C155 vic_n53 0 3.62851e-16
C156 vic_n54 0 3.62851e-16
C157 vic_n55 0 3.62851e-16
C158 vic_n56 0 3.62851e-16
C159 vic_n57 0 3.62851e-16
C160 vic_n58 0 3.62851e-16
C161 vic_n59 0 3.62851e-16
C162 vic_n60 0 3.62851e-16
C163 vic_n61 0 3.62851e-16
C164 vic_n62 0 3.62851e-16
C165 vic_n63 0 3.62851e-16
C166 vic_n64 0 3.62851e-16
C167 vic_n65 0 3.62851e-16
C168 vic_n66 0 3.62851e-16
C169 vic_n67 0 3.62851e-16
C170 vic_n68 0 3.62851e-16
C171 vic_n69 0 3.62851e-16
C172 vic_n70 0 3.62851e-16
C173 vic_n71 0 3.62851e-16
C174 vic_n72 0 3.62851e-16
C175 vic_n73 0 3.62851e-16
C176 vic_n74 0 3.62851e-16
C177 vic_n75 0 3.62851e-16
C178 vic_n76 0 3.62851e-16
C179 vic_n77 0 3.62851e-16
C180 vic_n78 0 3.62851e-16
C181 vic_n79 0 3.62851e-16
C182 vic_n80 0 3.62851e-16
C183 vic_n81 0 3.62851e-16
C184 vic_n82 0 3.62851e-16
C185 vic_n83 0 3.62851e-16
C186 vic_n84 0 3.62851e-16
C187 vic_n85 0 3.62851e-16
C188 vic_n86 0 3.62851e-16
C189 vic_n87 0 3.62851e-16
C190 vic_n88 0 3.62851e-16
C191 vic_n89 0 3.62851e-16
C192 vic_n90 0 3.62851e-16
C193 vic_n91 0 3.62851e-16
C194 vic_n92 0 3.62851e-16
C195 vic_n93 0 3.62851e-16
C196 vic_n94 0 3.62851e-16
C197 vic_n95 0 3.62851e-16
C198 vic_n96 0 3.62851e-16
C199 vic_n97 0 3.62851e-16
C200 vic_n98 0 3.62851e-16
C201 vic_n99 0 3.62851e-16
C202 vic_far 0 1.814255e-16
C203 agg_near vic_near 1.01786e-15
C204 agg_n1 vic_n1 2.03572e-15
C205 agg_n2 vic_n2 2.03572e-15
C206 agg_n3 vic_n3 2.03572e-15
C207 agg_n4 vic_n4 2.03572e-15
C208 agg_n5 vic_n5 2.03572e-15
C209 agg_n6 vic_n6 2.03572e-15
C210 agg_n7 vic_n7 2.03572e-15
C211 agg_n8 vic_n8 2.03572e-15
C212 agg_n9 vic_n9 2.03572e-15
C213 agg_n10 vic_n10 2.03572e-15
C214 agg_n11 vic_n11 2.03572e-15
C215 agg_n12 vic_n12 2.03572e-15
C216 agg_n13 vic_n13 2.03572e-15
C217 agg_n14 vic_n14 2.03572e-15
C218 agg_n15 vic_n15 2.03572e-15
C219 agg_n16 vic_n16 2.03572e-15
C220 agg_n17 vic_n17 2.03572e-15
C221 agg_n18 vic_n18 2.03572e-15
C222 agg_n19 vic_n19 2.03572e-15
C223 agg_n20 vic_n20 2.03572e-15
C224 agg_n21 vic_n21 2.03572e-15
C225 agg_n22 vic_n22 2.03572e-15
C226 agg_n23 vic_n23 2.03572e-15
C227 agg_n24 vic_n24 2.03572e-15
C228 agg_n25 vic_n25 2.03572e-15
C229 agg_n26 vic_n26 2.03572e-15
C230 agg_n27 vic_n27 2.03572e-15
C231 agg_n28 vic_n28 2.03572e-15
C232 agg_n29 vic_n29 2.03572e-15
C233 agg_n30 vic_n30 2.03572e-15
C234 agg_n31 vic_n31 2.03572e-15
C235 agg_n32 vic_n32 2.03572e-15
C236 agg_n33 vic_n33 2.03572e-15
C237 agg_n34 vic_n34 2.03572e-15
C238 agg_n35 vic_n35 2.03572e-15
C239 agg_n36 vic_n36 2.03572e-15
C240 agg_n37 vic_n37 2.03572e-15
C241 agg_n38 vic_n38 2.03572e-15
C242 agg_n39 vic_n39 2.03572e-15
C243 agg_n40 vic_n40 2.03572e-15
C244 agg_n41 vic_n41 2.03572e-15
C245 agg_n42 vic_n42 2.03572e-15
C246 agg_n43 vic_n43 2.03572e-15
C247 agg_n44 vic_n44 2.03572e-15
C248 agg_n45 vic_n45 2.03572e-15
C249 agg_n46 vic_n46 2.03572e-15
C250 agg_n47 vic_n47 2.03572e-15
C251 agg_n48 vic_n48 2.03572e-15
C252 agg_n49 vic_n49 2.03572e-15
C253 agg_n50 vic_n50 2.03572e-15
C254 agg_n51 vic_n51 2.03572e-15
C255 agg_n52 vic_n52 2.03572e-15
C256 agg_n53 vic_n53 2.03572e-15
C257 agg_n54 vic_n54 2.03572e-15
C258 agg_n55 vic_n55 2.03572e-15
C259 agg_n56 vic_n56 2.03572e-15
C260 agg_n57 vic_n57 2.03572e-15
C261 agg_n58 vic_n58 2.03572e-15
C262 agg_n59 vic_n59 2.03572e-15
C263 agg_n60 vic_n60 2.03572e-15
C264 agg_n61 vic_n61 2.03572e-15
C265 agg_n62 vic_n62 2.03572e-15
C266 agg_n63 vic_n63 2.03572e-15
C267 agg_n64 vic_n64 2.03572e-15
C268 agg_n65 vic_n65 2.03572e-15
C269 agg_n66 vic_n66 2.03572e-15
C270 agg_n67 vic_n67 2.03572e-15
C271 agg_n68 vic_n68 2.03572e-15
C272 agg_n69 vic_n69 2.03572e-15
C273 agg_n70 vic_n70 2.03572e-15
C274 agg_n71 vic_n71 2.03572e-15
C275 agg_n72 vic_n72 2.03572e-15
C276 agg_n73 vic_n73 2.03572e-15
C277 agg_n74 vic_n74 2.03572e-15
C278 agg_n75 vic_n75 2.03572e-15
C279 agg_n76 vic_n76 2.03572e-15
C280 agg_n77 vic_n77 2.03572e-15
C281 agg_n78 vic_n78 2.03572e-15
C282 agg_n79 vic_n79 2.03572e-15
C283 agg_n80 vic_n80 2.03572e-15
C284 agg_n81 vic_n81 2.03572e-15
C285 agg_n82 vic_n82 2.03572e-15
C286 agg_n83 vic_n83 2.03572e-15
C287 agg_n84 vic_n84 2.03572e-15
C288 agg_n85 vic_n85 2.03572e-15
C289 agg_n86 vic_n86 2.03572e-15
C290 agg_n87 vic_n87 2.03572e-15
C291 agg_n88 vic_n88 2.03572e-15
C292 agg_n89 vic_n89 2.03572e-15
C293 agg_n90 vic_n90 2.03572e-15
C294 agg_n91 vic_n91 2.03572e-15
C295 agg_n92 vic_n92 2.03572e-15
C296 agg_n93 vic_n93 2.03572e-15
C297 agg_n94 vic_n94 2.03572e-15
C298 agg_n95 vic_n95 2.03572e-15
C299 agg_n96 vic_n96 2.03572e-15
C300 agg_n97 vic_n97 2.03572e-15
C301 agg_n98 vic_n98 2.03572e-15
C302 agg_n99 vic_n99 2.03572e-15
C303 agg_far vic_far 1.01786e-15
.ends
