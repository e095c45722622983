* generator neroma.layout.extract: top_long distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech version 1.0.0
* extraction style ngspice(hrhc) variant hrhc
* recipe neroma/layout/ihp-sg13g2/top_long.tcl
* piece p1 metal6 length 2000 um width 1.64 um segments 200 R 2.6e+01 C 1.82979e-13 sheet 0.021 expected 25.6
.subckt top_long near far
R1 near n1 1.3e-01
R2 n1 n2 1.3e-01
R3 n2 n3 1.3e-01
R4 n3 n4 1.3e-01
R5 n4 n5 1.3e-01
R6 n5 n6 1.3e-01
R7 n6 n7 1.3e-01
R8 n7 n8 1.3e-01
R9 n8 n9 1.3e-01
R10 n9 n10 1.3e-01
R11 n10 n11 1.3e-01
R12 n11 n12 1.3e-01
R13 n12 n13 1.3e-01
R14 n13 n14 1.3e-01
R15 n14 n15 1.3e-01
R16 n15 n16 1.3e-01
R17 n16 n17 1.3e-01
R18 n17 n18 1.3e-01
R19 n18 n19 1.3e-01
R20 n19 n20 1.3e-01
R21 n20 n21 1.3e-01
R22 n21 n22 1.3e-01
R23 n22 n23 1.3e-01
R24 n23 n24 1.3e-01
R25 n24 n25 1.3e-01
R26 n25 n26 1.3e-01
R27 n26 n27 1.3e-01
R28 n27 n28 1.3e-01
R29 n28 n29 1.3e-01
R30 n29 n30 1.3e-01
R31 n30 n31 1.3e-01
R32 n31 n32 1.3e-01
R33 n32 n33 1.3e-01
R34 n33 n34 1.3e-01
R35 n34 n35 1.3e-01
R36 n35 n36 1.3e-01
R37 n36 n37 1.3e-01
R38 n37 n38 1.3e-01
R39 n38 n39 1.3e-01
R40 n39 n40 1.3e-01
R41 n40 n41 1.3e-01
R42 n41 n42 1.3e-01
R43 n42 n43 1.3e-01
R44 n43 n44 1.3e-01
R45 n44 n45 1.3e-01
R46 n45 n46 1.3e-01
R47 n46 n47 1.3e-01
R48 n47 n48 1.3e-01
R49 n48 n49 1.3e-01
R50 n49 n50 1.3e-01
R51 n50 n51 1.3e-01
R52 n51 n52 1.3e-01
R53 n52 n53 1.3e-01
R54 n53 n54 1.3e-01
R55 n54 n55 1.3e-01
R56 n55 n56 1.3e-01
R57 n56 n57 1.3e-01
R58 n57 n58 1.3e-01
R59 n58 n59 1.3e-01
R60 n59 n60 1.3e-01
R61 n60 n61 1.3e-01
R62 n61 n62 1.3e-01
R63 n62 n63 1.3e-01
R64 n63 n64 1.3e-01
R65 n64 n65 1.3e-01
R66 n65 n66 1.3e-01
R67 n66 n67 1.3e-01
R68 n67 n68 1.3e-01
R69 n68 n69 1.3e-01
R70 n69 n70 1.3e-01
R71 n70 n71 1.3e-01
R72 n71 n72 1.3e-01
R73 n72 n73 1.3e-01
R74 n73 n74 1.3e-01
R75 n74 n75 1.3e-01
R76 n75 n76 1.3e-01
R77 n76 n77 1.3e-01
R78 n77 n78 1.3e-01
R79 n78 n79 1.3e-01
R80 n79 n80 1.3e-01
R81 n80 n81 1.3e-01
R82 n81 n82 1.3e-01
R83 n82 n83 1.3e-01
R84 n83 n84 1.3e-01
R85 n84 n85 1.3e-01
R86 n85 n86 1.3e-01
R87 n86 n87 1.3e-01
R88 n87 n88 1.3e-01
R89 n88 n89 1.3e-01
R90 n89 n90 1.3e-01
R91 n90 n91 1.3e-01
R92 n91 n92 1.3e-01
R93 n92 n93 1.3e-01
R94 n93 n94 1.3e-01
R95 n94 n95 1.3e-01
R96 n95 n96 1.3e-01
R97 n96 n97 1.3e-01
R98 n97 n98 1.3e-01
R99 n98 n99 1.3e-01
R100 n99 n100 1.3e-01
R101 n100 n101 1.3e-01
R102 n101 n102 1.3e-01
R103 n102 n103 1.3e-01
R104 n103 n104 1.3e-01
R105 n104 n105 1.3e-01
R106 n105 n106 1.3e-01
R107 n106 n107 1.3e-01
R108 n107 n108 1.3e-01
R109 n108 n109 1.3e-01
R110 n109 n110 1.3e-01
R111 n110 n111 1.3e-01
R112 n111 n112 1.3e-01
R113 n112 n113 1.3e-01
R114 n113 n114 1.3e-01
R115 n114 n115 1.3e-01
R116 n115 n116 1.3e-01
R117 n116 n117 1.3e-01
R118 n117 n118 1.3e-01
R119 n118 n119 1.3e-01
R120 n119 n120 1.3e-01
R121 n120 n121 1.3e-01
R122 n121 n122 1.3e-01
R123 n122 n123 1.3e-01
R124 n123 n124 1.3e-01
R125 n124 n125 1.3e-01
R126 n125 n126 1.3e-01
R127 n126 n127 1.3e-01
R128 n127 n128 1.3e-01
R129 n128 n129 1.3e-01
R130 n129 n130 1.3e-01
R131 n130 n131 1.3e-01
R132 n131 n132 1.3e-01
R133 n132 n133 1.3e-01
R134 n133 n134 1.3e-01
R135 n134 n135 1.3e-01
R136 n135 n136 1.3e-01
R137 n136 n137 1.3e-01
R138 n137 n138 1.3e-01
R139 n138 n139 1.3e-01
R140 n139 n140 1.3e-01
R141 n140 n141 1.3e-01
R142 n141 n142 1.3e-01
R143 n142 n143 1.3e-01
R144 n143 n144 1.3e-01
R145 n144 n145 1.3e-01
R146 n145 n146 1.3e-01
R147 n146 n147 1.3e-01
R148 n147 n148 1.3e-01
R149 n148 n149 1.3e-01
R150 n149 n150 1.3e-01
R151 n150 n151 1.3e-01
R152 n151 n152 1.3e-01
R153 n152 n153 1.3e-01
R154 n153 n154 1.3e-01
R155 n154 n155 1.3e-01
R156 n155 n156 1.3e-01
R157 n156 n157 1.3e-01
R158 n157 n158 1.3e-01
R159 n158 n159 1.3e-01
R160 n159 n160 1.3e-01
R161 n160 n161 1.3e-01
R162 n161 n162 1.3e-01
R163 n162 n163 1.3e-01
R164 n163 n164 1.3e-01
R165 n164 n165 1.3e-01
R166 n165 n166 1.3e-01
R167 n166 n167 1.3e-01
R168 n167 n168 1.3e-01
R169 n168 n169 1.3e-01
R170 n169 n170 1.3e-01
R171 n170 n171 1.3e-01
R172 n171 n172 1.3e-01
R173 n172 n173 1.3e-01
R174 n173 n174 1.3e-01
R175 n174 n175 1.3e-01
R176 n175 n176 1.3e-01
R177 n176 n177 1.3e-01
R178 n177 n178 1.3e-01
R179 n178 n179 1.3e-01
R180 n179 n180 1.3e-01
R181 n180 n181 1.3e-01
R182 n181 n182 1.3e-01
R183 n182 n183 1.3e-01
R184 n183 n184 1.3e-01
R185 n184 n185 1.3e-01
R186 n185 n186 1.3e-01
R187 n186 n187 1.3e-01
R188 n187 n188 1.3e-01
R189 n188 n189 1.3e-01
R190 n189 n190 1.3e-01
R191 n190 n191 1.3e-01
R192 n191 n192 1.3e-01
R193 n192 n193 1.3e-01
R194 n193 n194 1.3e-01
R195 n194 n195 1.3e-01
R196 n195 n196 1.3e-01
R197 n196 n197 1.3e-01
R198 n197 n198 1.3e-01
R199 n198 n199 1.3e-01
R200 n199 far 1.3e-01
C1 near 0 4.574475e-16
C2 n1 0 9.14895e-16
C3 n2 0 9.14895e-16
C4 n3 0 9.14895e-16
C5 n4 0 9.14895e-16
C6 n5 0 9.14895e-16
C7 n6 0 9.14895e-16
C8 n7 0 9.14895e-16
C9 n8 0 9.14895e-16
C10 n9 0 9.14895e-16
C11 n10 0 9.14895e-16
C12 n11 0 9.14895e-16
C13 n12 0 9.14895e-16
C14 n13 0 9.14895e-16
C15 n14 0 9.14895e-16
C16 n15 0 9.14895e-16
C17 n16 0 9.14895e-16
C18 n17 0 9.14895e-16
C19 n18 0 9.14895e-16
C20 n19 0 9.14895e-16
C21 n20 0 9.14895e-16
C22 n21 0 9.14895e-16
C23 n22 0 9.14895e-16
C24 n23 0 9.14895e-16
C25 n24 0 9.14895e-16
C26 n25 0 9.14895e-16
C27 n26 0 9.14895e-16
C28 n27 0 9.14895e-16
C29 n28 0 9.14895e-16
C30 n29 0 9.14895e-16
C31 n30 0 9.14895e-16
C32 n31 0 9.14895e-16
C33 n32 0 9.14895e-16
C34 n33 0 9.14895e-16
C35 n34 0 9.14895e-16
C36 n35 0 9.14895e-16
C37 n36 0 9.14895e-16
C38 n37 0 9.14895e-16
C39 n38 0 9.14895e-16
C40 n39 0 9.14895e-16
C41 n40 0 9.14895e-16
C42 n41 0 9.14895e-16
C43 n42 0 9.14895e-16
C44 n43 0 9.14895e-16
C45 n44 0 9.14895e-16
C46 n45 0 9.14895e-16
C47 n46 0 9.14895e-16
C48 n47 0 9.14895e-16
C49 n48 0 9.14895e-16
C50 n49 0 9.14895e-16
C51 n50 0 9.14895e-16
C52 n51 0 9.14895e-16
C53 n52 0 9.14895e-16
C54 n53 0 9.14895e-16
C55 n54 0 9.14895e-16
C56 n55 0 9.14895e-16
C57 n56 0 9.14895e-16
C58 n57 0 9.14895e-16
C59 n58 0 9.14895e-16
C60 n59 0 9.14895e-16
C61 n60 0 9.14895e-16
C62 n61 0 9.14895e-16
C63 n62 0 9.14895e-16
C64 n63 0 9.14895e-16
C65 n64 0 9.14895e-16
C66 n65 0 9.14895e-16
C67 n66 0 9.14895e-16
C68 n67 0 9.14895e-16
C69 n68 0 9.14895e-16
C70 n69 0 9.14895e-16
C71 n70 0 9.14895e-16
C72 n71 0 9.14895e-16
C73 n72 0 9.14895e-16
C74 n73 0 9.14895e-16
C75 n74 0 9.14895e-16
C76 n75 0 9.14895e-16
C77 n76 0 9.14895e-16
C78 n77 0 9.14895e-16
C79 n78 0 9.14895e-16
C80 n79 0 9.14895e-16
C81 n80 0 9.14895e-16
C82 n81 0 9.14895e-16
C83 n82 0 9.14895e-16
C84 n83 0 9.14895e-16
C85 n84 0 9.14895e-16
C86 n85 0 9.14895e-16
C87 n86 0 9.14895e-16
C88 n87 0 9.14895e-16
C89 n88 0 9.14895e-16
C90 n89 0 9.14895e-16
C91 n90 0 9.14895e-16
C92 n91 0 9.14895e-16
C93 n92 0 9.14895e-16
C94 n93 0 9.14895e-16
C95 n94 0 9.14895e-16
C96 n95 0 9.14895e-16
C97 n96 0 9.14895e-16
C98 n97 0 9.14895e-16
C99 n98 0 9.14895e-16
C100 n99 0 9.14895e-16
C101 n100 0 9.14895e-16
C102 n101 0 9.14895e-16
C103 n102 0 9.14895e-16
C104 n103 0 9.14895e-16
C105 n104 0 9.14895e-16
C106 n105 0 9.14895e-16
C107 n106 0 9.14895e-16
C108 n107 0 9.14895e-16
C109 n108 0 9.14895e-16
C110 n109 0 9.14895e-16
C111 n110 0 9.14895e-16
C112 n111 0 9.14895e-16
C113 n112 0 9.14895e-16
C114 n113 0 9.14895e-16
C115 n114 0 9.14895e-16
C116 n115 0 9.14895e-16
C117 n116 0 9.14895e-16
C118 n117 0 9.14895e-16
C119 n118 0 9.14895e-16
C120 n119 0 9.14895e-16
C121 n120 0 9.14895e-16
C122 n121 0 9.14895e-16
C123 n122 0 9.14895e-16
C124 n123 0 9.14895e-16
C125 n124 0 9.14895e-16
C126 n125 0 9.14895e-16
C127 n126 0 9.14895e-16
C128 n127 0 9.14895e-16
C129 n128 0 9.14895e-16
C130 n129 0 9.14895e-16
C131 n130 0 9.14895e-16
C132 n131 0 9.14895e-16
C133 n132 0 9.14895e-16
C134 n133 0 9.14895e-16
C135 n134 0 9.14895e-16
C136 n135 0 9.14895e-16
C137 n136 0 9.14895e-16
C138 n137 0 9.14895e-16
C139 n138 0 9.14895e-16
C140 n139 0 9.14895e-16
C141 n140 0 9.14895e-16
C142 n141 0 9.14895e-16
C143 n142 0 9.14895e-16
C144 n143 0 9.14895e-16
C145 n144 0 9.14895e-16
C146 n145 0 9.14895e-16
C147 n146 0 9.14895e-16
C148 n147 0 9.14895e-16
C149 n148 0 9.14895e-16
C150 n149 0 9.14895e-16
C151 n150 0 9.14895e-16
C152 n151 0 9.14895e-16
C153 n152 0 9.14895e-16
C154 n153 0 9.14895e-16
C155 n154 0 9.14895e-16
C156 n155 0 9.14895e-16
C157 n156 0 9.14895e-16
C158 n157 0 9.14895e-16
C159 n158 0 9.14895e-16
C160 n159 0 9.14895e-16
C161 n160 0 9.14895e-16
C162 n161 0 9.14895e-16
C163 n162 0 9.14895e-16
C164 n163 0 9.14895e-16
C165 n164 0 9.14895e-16
C166 n165 0 9.14895e-16
C167 n166 0 9.14895e-16
C168 n167 0 9.14895e-16
C169 n168 0 9.14895e-16
C170 n169 0 9.14895e-16
C171 n170 0 9.14895e-16
C172 n171 0 9.14895e-16
C173 n172 0 9.14895e-16
C174 n173 0 9.14895e-16
C175 n174 0 9.14895e-16
C176 n175 0 9.14895e-16
C177 n176 0 9.14895e-16
C178 n177 0 9.14895e-16
C179 n178 0 9.14895e-16
C180 n179 0 9.14895e-16
C181 n180 0 9.14895e-16
C182 n181 0 9.14895e-16
C183 n182 0 9.14895e-16
C184 n183 0 9.14895e-16
C185 n184 0 9.14895e-16
C186 n185 0 9.14895e-16
C187 n186 0 9.14895e-16
C188 n187 0 9.14895e-16
C189 n188 0 9.14895e-16
C190 n189 0 9.14895e-16
C191 n190 0 9.14895e-16
C192 n191 0 9.14895e-16
C193 n192 0 9.14895e-16
C194 n193 0 9.14895e-16
C195 n194 0 9.14895e-16
C196 n195 0 9.14895e-16
C197 n196 0 9.14895e-16
C198 n197 0 9.14895e-16
C199 n198 0 9.14895e-16
C200 n199 0 9.14895e-16
C201 far 0 4.574475e-16
.ends
