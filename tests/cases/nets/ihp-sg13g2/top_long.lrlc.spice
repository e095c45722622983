* generator neroma.layout.extract: top_long distributed RC, 10 um segments or shorter, pi sections
* magic 8.3.629
* technology $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech version 1.0.0
* extraction style ngspice(lrlc) variant lrlc
* recipe neroma/layout/ihp-sg13g2/top_long.tcl
* piece p1 metal6 length 2000 um width 1.64 um segments 200 R 1.8e+01 C 1.53286e-13 sheet 0.015 expected 18.3
.subckt top_long near far
R1 near n1 9e-02
R2 n1 n2 9e-02
R3 n2 n3 9e-02
R4 n3 n4 9e-02
R5 n4 n5 9e-02
R6 n5 n6 9e-02
R7 n6 n7 9e-02
R8 n7 n8 9e-02
R9 n8 n9 9e-02
R10 n9 n10 9e-02
R11 n10 n11 9e-02
R12 n11 n12 9e-02
R13 n12 n13 9e-02
R14 n13 n14 9e-02
R15 n14 n15 9e-02
R16 n15 n16 9e-02
R17 n16 n17 9e-02
R18 n17 n18 9e-02
R19 n18 n19 9e-02
R20 n19 n20 9e-02
R21 n20 n21 9e-02
R22 n21 n22 9e-02
R23 n22 n23 9e-02
R24 n23 n24 9e-02
R25 n24 n25 9e-02
R26 n25 n26 9e-02
R27 n26 n27 9e-02
R28 n27 n28 9e-02
R29 n28 n29 9e-02
R30 n29 n30 9e-02
R31 n30 n31 9e-02
R32 n31 n32 9e-02
R33 n32 n33 9e-02
R34 n33 n34 9e-02
R35 n34 n35 9e-02
R36 n35 n36 9e-02
R37 n36 n37 9e-02
R38 n37 n38 9e-02
R39 n38 n39 9e-02
R40 n39 n40 9e-02
R41 n40 n41 9e-02
R42 n41 n42 9e-02
R43 n42 n43 9e-02
R44 n43 n44 9e-02
R45 n44 n45 9e-02
R46 n45 n46 9e-02
R47 n46 n47 9e-02
R48 n47 n48 9e-02
R49 n48 n49 9e-02
R50 n49 n50 9e-02
R51 n50 n51 9e-02
R52 n51 n52 9e-02
R53 n52 n53 9e-02
R54 n53 n54 9e-02
R55 n54 n55 9e-02
R56 n55 n56 9e-02
R57 n56 n57 9e-02
R58 n57 n58 9e-02
R59 n58 n59 9e-02
R60 n59 n60 9e-02
R61 n60 n61 9e-02
R62 n61 n62 9e-02
R63 n62 n63 9e-02
R64 n63 n64 9e-02
R65 n64 n65 9e-02
R66 n65 n66 9e-02
R67 n66 n67 9e-02
R68 n67 n68 9e-02
R69 n68 n69 9e-02
R70 n69 n70 9e-02
R71 n70 n71 9e-02
R72 n71 n72 9e-02
R73 n72 n73 9e-02
R74 n73 n74 9e-02
R75 n74 n75 9e-02
R76 n75 n76 9e-02
R77 n76 n77 9e-02
R78 n77 n78 9e-02
R79 n78 n79 9e-02
R80 n79 n80 9e-02
R81 n80 n81 9e-02
R82 n81 n82 9e-02
R83 n82 n83 9e-02
R84 n83 n84 9e-02
R85 n84 n85 9e-02
R86 n85 n86 9e-02
R87 n86 n87 9e-02
R88 n87 n88 9e-02
R89 n88 n89 9e-02
R90 n89 n90 9e-02
R91 n90 n91 9e-02
R92 n91 n92 9e-02
R93 n92 n93 9e-02
R94 n93 n94 9e-02
R95 n94 n95 9e-02
R96 n95 n96 9e-02
R97 n96 n97 9e-02
R98 n97 n98 9e-02
R99 n98 n99 9e-02
R100 n99 n100 9e-02
R101 n100 n101 9e-02
R102 n101 n102 9e-02
R103 n102 n103 9e-02
R104 n103 n104 9e-02
R105 n104 n105 9e-02
R106 n105 n106 9e-02
R107 n106 n107 9e-02
R108 n107 n108 9e-02
R109 n108 n109 9e-02
R110 n109 n110 9e-02
R111 n110 n111 9e-02
R112 n111 n112 9e-02
R113 n112 n113 9e-02
R114 n113 n114 9e-02
R115 n114 n115 9e-02
R116 n115 n116 9e-02
R117 n116 n117 9e-02
R118 n117 n118 9e-02
R119 n118 n119 9e-02
R120 n119 n120 9e-02
R121 n120 n121 9e-02
R122 n121 n122 9e-02
R123 n122 n123 9e-02
R124 n123 n124 9e-02
R125 n124 n125 9e-02
R126 n125 n126 9e-02
R127 n126 n127 9e-02
R128 n127 n128 9e-02
R129 n128 n129 9e-02
R130 n129 n130 9e-02
R131 n130 n131 9e-02
R132 n131 n132 9e-02
R133 n132 n133 9e-02
R134 n133 n134 9e-02
R135 n134 n135 9e-02
R136 n135 n136 9e-02
R137 n136 n137 9e-02
R138 n137 n138 9e-02
R139 n138 n139 9e-02
R140 n139 n140 9e-02
R141 n140 n141 9e-02
R142 n141 n142 9e-02
R143 n142 n143 9e-02
R144 n143 n144 9e-02
R145 n144 n145 9e-02
R146 n145 n146 9e-02
R147 n146 n147 9e-02
R148 n147 n148 9e-02
R149 n148 n149 9e-02
R150 n149 n150 9e-02
R151 n150 n151 9e-02
R152 n151 n152 9e-02
R153 n152 n153 9e-02
R154 n153 n154 9e-02
R155 n154 n155 9e-02
R156 n155 n156 9e-02
R157 n156 n157 9e-02
R158 n157 n158 9e-02
R159 n158 n159 9e-02
R160 n159 n160 9e-02
R161 n160 n161 9e-02
R162 n161 n162 9e-02
R163 n162 n163 9e-02
R164 n163 n164 9e-02
R165 n164 n165 9e-02
R166 n165 n166 9e-02
R167 n166 n167 9e-02
R168 n167 n168 9e-02
R169 n168 n169 9e-02
R170 n169 n170 9e-02
R171 n170 n171 9e-02
R172 n171 n172 9e-02
R173 n172 n173 9e-02
R174 n173 n174 9e-02
R175 n174 n175 9e-02
R176 n175 n176 9e-02
R177 n176 n177 9e-02
R178 n177 n178 9e-02
R179 n178 n179 9e-02
R180 n179 n180 9e-02
R181 n180 n181 9e-02
R182 n181 n182 9e-02
R183 n182 n183 9e-02
R184 n183 n184 9e-02
R185 n184 n185 9e-02
R186 n185 n186 9e-02
R187 n186 n187 9e-02
R188 n187 n188 9e-02
R189 n188 n189 9e-02
R190 n189 n190 9e-02
R191 n190 n191 9e-02
R192 n191 n192 9e-02
R193 n192 n193 9e-02
R194 n193 n194 9e-02
R195 n194 n195 9e-02
R196 n195 n196 9e-02
R197 n196 n197 9e-02
R198 n197 n198 9e-02
R199 n198 n199 9e-02
R200 n199 far 9e-02
C1 near 0 3.83215e-16
C2 n1 0 7.6643e-16
C3 n2 0 7.6643e-16
C4 n3 0 7.6643e-16
C5 n4 0 7.6643e-16
C6 n5 0 7.6643e-16
C7 n6 0 7.6643e-16
C8 n7 0 7.6643e-16
C9 n8 0 7.6643e-16
C10 n9 0 7.6643e-16
C11 n10 0 7.6643e-16
C12 n11 0 7.6643e-16
C13 n12 0 7.6643e-16
C14 n13 0 7.6643e-16
C15 n14 0 7.6643e-16
C16 n15 0 7.6643e-16
C17 n16 0 7.6643e-16
C18 n17 0 7.6643e-16
C19 n18 0 7.6643e-16
C20 n19 0 7.6643e-16
C21 n20 0 7.6643e-16
C22 n21 0 7.6643e-16
C23 n22 0 7.6643e-16
C24 n23 0 7.6643e-16
C25 n24 0 7.6643e-16
C26 n25 0 7.6643e-16
C27 n26 0 7.6643e-16
C28 n27 0 7.6643e-16
C29 n28 0 7.6643e-16
C30 n29 0 7.6643e-16
C31 n30 0 7.6643e-16
C32 n31 0 7.6643e-16
C33 n32 0 7.6643e-16
C34 n33 0 7.6643e-16
C35 n34 0 7.6643e-16
C36 n35 0 7.6643e-16
C37 n36 0 7.6643e-16
C38 n37 0 7.6643e-16
C39 n38 0 7.6643e-16
C40 n39 0 7.6643e-16
C41 n40 0 7.6643e-16
C42 n41 0 7.6643e-16
C43 n42 0 7.6643e-16
C44 n43 0 7.6643e-16
C45 n44 0 7.6643e-16
C46 n45 0 7.6643e-16
C47 n46 0 7.6643e-16
C48 n47 0 7.6643e-16
C49 n48 0 7.6643e-16
C50 n49 0 7.6643e-16
C51 n50 0 7.6643e-16
C52 n51 0 7.6643e-16
C53 n52 0 7.6643e-16
C54 n53 0 7.6643e-16
C55 n54 0 7.6643e-16
C56 n55 0 7.6643e-16
C57 n56 0 7.6643e-16
C58 n57 0 7.6643e-16
C59 n58 0 7.6643e-16
C60 n59 0 7.6643e-16
C61 n60 0 7.6643e-16
C62 n61 0 7.6643e-16
C63 n62 0 7.6643e-16
C64 n63 0 7.6643e-16
C65 n64 0 7.6643e-16
C66 n65 0 7.6643e-16
C67 n66 0 7.6643e-16
C68 n67 0 7.6643e-16
C69 n68 0 7.6643e-16
C70 n69 0 7.6643e-16
C71 n70 0 7.6643e-16
C72 n71 0 7.6643e-16
C73 n72 0 7.6643e-16
C74 n73 0 7.6643e-16
C75 n74 0 7.6643e-16
C76 n75 0 7.6643e-16
C77 n76 0 7.6643e-16
C78 n77 0 7.6643e-16
C79 n78 0 7.6643e-16
C80 n79 0 7.6643e-16
C81 n80 0 7.6643e-16
C82 n81 0 7.6643e-16
C83 n82 0 7.6643e-16
C84 n83 0 7.6643e-16
C85 n84 0 7.6643e-16
C86 n85 0 7.6643e-16
C87 n86 0 7.6643e-16
C88 n87 0 7.6643e-16
C89 n88 0 7.6643e-16
C90 n89 0 7.6643e-16
C91 n90 0 7.6643e-16
C92 n91 0 7.6643e-16
C93 n92 0 7.6643e-16
C94 n93 0 7.6643e-16
C95 n94 0 7.6643e-16
C96 n95 0 7.6643e-16
C97 n96 0 7.6643e-16
C98 n97 0 7.6643e-16
C99 n98 0 7.6643e-16
C100 n99 0 7.6643e-16
C101 n100 0 7.6643e-16
C102 n101 0 7.6643e-16
C103 n102 0 7.6643e-16
C104 n103 0 7.6643e-16
C105 n104 0 7.6643e-16
C106 n105 0 7.6643e-16
C107 n106 0 7.6643e-16
C108 n107 0 7.6643e-16
C109 n108 0 7.6643e-16
C110 n109 0 7.6643e-16
C111 n110 0 7.6643e-16
C112 n111 0 7.6643e-16
C113 n112 0 7.6643e-16
C114 n113 0 7.6643e-16
C115 n114 0 7.6643e-16
C116 n115 0 7.6643e-16
C117 n116 0 7.6643e-16
C118 n117 0 7.6643e-16
C119 n118 0 7.6643e-16
C120 n119 0 7.6643e-16
C121 n120 0 7.6643e-16
C122 n121 0 7.6643e-16
C123 n122 0 7.6643e-16
C124 n123 0 7.6643e-16
C125 n124 0 7.6643e-16
C126 n125 0 7.6643e-16
C127 n126 0 7.6643e-16
C128 n127 0 7.6643e-16
C129 n128 0 7.6643e-16
C130 n129 0 7.6643e-16
C131 n130 0 7.6643e-16
C132 n131 0 7.6643e-16
C133 n132 0 7.6643e-16
C134 n133 0 7.6643e-16
C135 n134 0 7.6643e-16
C136 n135 0 7.6643e-16
C137 n136 0 7.6643e-16
C138 n137 0 7.6643e-16
C139 n138 0 7.6643e-16
C140 n139 0 7.6643e-16
C141 n140 0 7.6643e-16
C142 n141 0 7.6643e-16
C143 n142 0 7.6643e-16
C144 n143 0 7.6643e-16
C145 n144 0 7.6643e-16
C146 n145 0 7.6643e-16
C147 n146 0 7.6643e-16
C148 n147 0 7.6643e-16
C149 n148 0 7.6643e-16
C150 n149 0 7.6643e-16
C151 n150 0 7.6643e-16
C152 n151 0 7.6643e-16
C153 n152 0 7.6643e-16
C154 n153 0 7.6643e-16
C155 n154 0 7.6643e-16
C156 n155 0 7.6643e-16
C157 n156 0 7.6643e-16
C158 n157 0 7.6643e-16
C159 n158 0 7.6643e-16
C160 n159 0 7.6643e-16
C161 n160 0 7.6643e-16
C162 n161 0 7.6643e-16
C163 n162 0 7.6643e-16
C164 n163 0 7.6643e-16
C165 n164 0 7.6643e-16
C166 n165 0 7.6643e-16
C167 n166 0 7.6643e-16
C168 n167 0 7.6643e-16
C169 n168 0 7.6643e-16
C170 n169 0 7.6643e-16
C171 n170 0 7.6643e-16
C172 n171 0 7.6643e-16
C173 n172 0 7.6643e-16
C174 n173 0 7.6643e-16
C175 n174 0 7.6643e-16
C176 n175 0 7.6643e-16
C177 n176 0 7.6643e-16
C178 n177 0 7.6643e-16
C179 n178 0 7.6643e-16
C180 n179 0 7.6643e-16
C181 n180 0 7.6643e-16
C182 n181 0 7.6643e-16
C183 n182 0 7.6643e-16
C184 n183 0 7.6643e-16
C185 n184 0 7.6643e-16
C186 n185 0 7.6643e-16
C187 n186 0 7.6643e-16
C188 n187 0 7.6643e-16
C189 n188 0 7.6643e-16
C190 n189 0 7.6643e-16
C191 n190 0 7.6643e-16
C192 n191 0 7.6643e-16
C193 n192 0 7.6643e-16
C194 n193 0 7.6643e-16
C195 n194 0 7.6643e-16
C196 n195 0 7.6643e-16
C197 n196 0 7.6643e-16
C198 n197 0 7.6643e-16
C199 n198 0 7.6643e-16
C200 n199 0 7.6643e-16
C201 far 0 3.83215e-16
.ends
