* array, extracted by Magic: the 3 x 3 corner of the drawn array (words 0 to 2, bits 0 to 2), test case
.subckt array BL0 BL1 BL2 WL0 WL1 WL2 WL2_0 WL2_1 WL2_2 VDD VSS
X0 BL1 WL2_1 xr1c1_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X1 VSS xr0c1_qb xr0c1_q VSS sg13_lv_nmos ad=0.2325p pd=1.73u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X2 VDD xr1c0_qb xr1c0_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X3 VDD xr1c2_qb xr1c2_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X4 VDD xr0c1_qb xr0c1_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X5 BL1 WL2_0 xr0c1_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X6 xr0c1_qb xr0c1_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2325p ps=1.73u w=0.4u l=0.13u pre_layout=0
X7 xr2c1_qb xr2c1_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.21p ps=1.43u w=0.4u l=0.13u pre_layout=0
X8 xr1c0_qb xr1c0_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X9 xr1c2_qb xr1c2_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X10 xr1c2_q WL1 BL2 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X11 xr0c1_qb xr0c1_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X12 BL2 WL2_2 xr2c2_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X13 xr0c2_q WL0 BL2 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X14 VSS xr1c2_qb xr1c2_q VSS sg13_lv_nmos ad=0.21p pd=1.43u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X15 xr2c2_q WL2 BL2 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X16 xr2c0_qb xr2c0_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.21p ps=1.43u w=0.4u l=0.13u pre_layout=0
X17 xr2c0_q WL2 BL0 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X18 xr1c0_qb xr1c0_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.21p ps=1.43u w=0.4u l=0.13u pre_layout=0
X19 xr1c2_qb xr1c2_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.21p ps=1.43u w=0.4u l=0.13u pre_layout=0
X20 BL1 WL2_2 xr2c1_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X21 BL0 WL2_1 xr1c0_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X22 xr2c2_qb xr2c2_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X23 BL2 WL2_1 xr1c2_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X24 xr2c1_q WL2 BL1 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X25 VDD xr2c2_qb xr2c2_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X26 VDD xr1c1_qb xr1c1_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X27 VSS xr1c0_qb xr1c0_q VSS sg13_lv_nmos ad=0.21p pd=1.43u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X28 xr1c0_q WL1 BL0 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X29 BL0 WL2_0 xr0c0_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X30 BL2 WL2_0 xr0c2_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X31 BL0 WL2_2 xr2c0_qb VSS sg13_lv_nmos ad=0.2135p pd=2.07u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X32 VSS xr0c2_qb xr0c2_q VSS sg13_lv_nmos ad=0.2325p pd=1.73u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X33 xr1c1_qb xr1c1_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X34 xr0c0_q WL0 BL0 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X35 VDD xr0c0_qb xr0c0_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X36 VDD xr0c2_qb xr0c2_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X37 xr1c1_q WL1 BL1 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X38 xr0c0_qb xr0c0_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2325p ps=1.73u w=0.4u l=0.13u pre_layout=0
X39 xr0c2_qb xr0c2_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2325p ps=1.73u w=0.4u l=0.13u pre_layout=0
X40 xr2c1_qb xr2c1_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X41 VDD xr2c1_qb xr2c1_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X42 xr0c1_q WL0 BL1 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.2135p ps=2.07u w=0.2u l=0.13u pre_layout=0
X43 VSS xr1c1_qb xr1c1_q VSS sg13_lv_nmos ad=0.21p pd=1.43u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X44 xr0c0_qb xr0c0_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X45 xr0c2_qb xr0c2_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X46 VSS xr2c2_qb xr2c2_q VSS sg13_lv_nmos ad=0.21p pd=1.43u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X47 xr1c1_qb xr1c1_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.21p ps=1.43u w=0.4u l=0.13u pre_layout=0
X48 xr2c0_qb xr2c0_q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X49 VSS xr0c0_qb xr0c0_q VSS sg13_lv_nmos ad=0.2325p pd=1.73u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X50 VSS xr2c0_qb xr2c0_q VSS sg13_lv_nmos ad=0.21p pd=1.43u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X51 VDD xr2c0_qb xr2c0_q VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X52 VSS xr2c1_qb xr2c1_q VSS sg13_lv_nmos ad=0.21p pd=1.43u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X53 xr2c2_qb xr2c2_q VSS VSS sg13_lv_nmos ad=75f pd=0.81u as=0.21p ps=1.43u w=0.4u l=0.13u pre_layout=0
Cw0 BL0 BL1 9.63e-16
Cw1 BL0 VDD 5.9524e-16
Cw2 BL0 VSS 1.18052e-14
Cw3 BL0 WL0 8.728e-17
Cw4 BL0 WL1 9.64e-17
Cw5 BL0 WL2 9.64e-17
Cw6 BL0 WL2_0 1.0502e-16
Cw7 BL0 WL2_1 1.0695e-16
Cw8 BL0 WL2_2 1.0695e-16
Cw9 BL0 xr0c0_q 1.5338e-16
Cw10 BL0 xr0c0_qb 1.038e-16
Cw11 BL0 xr0c1_q 2.42e-18
Cw12 BL0 xr0c1_qb 1.5e-18
Cw13 BL0 xr1c0_q 1.5367e-16
Cw14 BL0 xr1c0_qb 1.0404e-16
Cw15 BL0 xr1c1_q 2.42e-18
Cw16 BL0 xr1c1_qb 1.5e-18
Cw17 BL0 xr2c0_q 1.5367e-16
Cw18 BL0 xr2c0_qb 1.0404e-16
Cw19 BL0 xr2c1_q 2.42e-18
Cw20 BL0 xr2c1_qb 1.5e-18
Cw21 BL1 BL2 9.63e-16
Cw22 BL1 VDD 6.631e-16
Cw23 BL1 VSS 1.07272e-14
Cw24 BL1 WL0 8.728e-17
Cw25 BL1 WL1 9.64e-17
Cw26 BL1 WL2 9.64e-17
Cw27 BL1 WL2_0 1.1676e-16
Cw28 BL1 WL2_1 1.1869e-16
Cw29 BL1 WL2_2 1.1869e-16
Cw30 BL1 xr0c0_q 1.5e-18
Cw31 BL1 xr0c0_qb 2.42e-18
Cw32 BL1 xr0c1_q 1.5338e-16
Cw33 BL1 xr0c1_qb 1.038e-16
Cw34 BL1 xr0c2_q 2.42e-18
Cw35 BL1 xr0c2_qb 1.5e-18
Cw36 BL1 xr1c0_q 1.5e-18
Cw37 BL1 xr1c0_qb 2.42e-18
Cw38 BL1 xr1c1_q 1.5367e-16
Cw39 BL1 xr1c1_qb 1.0404e-16
Cw40 BL1 xr1c2_q 2.42e-18
Cw41 BL1 xr1c2_qb 1.5e-18
Cw42 BL1 xr2c0_q 1.5e-18
Cw43 BL1 xr2c0_qb 2.42e-18
Cw44 BL1 xr2c1_q 1.5367e-16
Cw45 BL1 xr2c1_qb 1.0404e-16
Cw46 BL1 xr2c2_q 2.42e-18
Cw47 BL1 xr2c2_qb 1.5e-18
Cw48 BL2 VDD 6.631e-16
Cw49 BL2 VSS 1.07246e-14
Cw50 BL2 WL0 8.728e-17
Cw51 BL2 WL1 9.64e-17
Cw52 BL2 WL2 9.64e-17
Cw53 BL2 WL2_0 1.1676e-16
Cw54 BL2 WL2_1 1.1869e-16
Cw55 BL2 WL2_2 1.1869e-16
Cw56 BL2 xr0c1_q 1.5e-18
Cw57 BL2 xr0c1_qb 2.42e-18
Cw58 BL2 xr0c2_q 1.5338e-16
Cw59 BL2 xr0c2_qb 1.038e-16
Cw60 BL2 xr1c1_q 1.5e-18
Cw61 BL2 xr1c1_qb 2.42e-18
Cw62 BL2 xr1c2_q 1.5367e-16
Cw63 BL2 xr1c2_qb 1.0404e-16
Cw64 BL2 xr2c1_q 1.5e-18
Cw65 BL2 xr2c1_qb 2.42e-18
Cw66 BL2 xr2c2_q 1.5367e-16
Cw67 BL2 xr2c2_qb 1.0404e-16
Cw68 VDD VSS 1.4693e-15
Cw69 VDD WL0 5.4323e-16
Cw70 VDD WL1 5.442e-16
Cw71 VDD WL2 5.442e-16
Cw72 VDD WL2_0 1.00291e-15
Cw73 VDD WL2_1 1.03144e-15
Cw74 VDD WL2_2 1.03144e-15
Cw75 VDD xr0c0_q 1.4159e-16
Cw76 VDD xr0c0_qb 2.2464e-16
Cw77 VDD xr0c1_q 1.4581e-16
Cw78 VDD xr0c1_qb 2.289e-16
Cw79 VDD xr0c2_q 1.4581e-16
Cw80 VDD xr0c2_qb 2.289e-16
Cw81 VDD xr1c0_q 1.4161e-16
Cw82 VDD xr1c0_qb 2.2466e-16
Cw83 VDD xr1c1_q 1.4583e-16
Cw84 VDD xr1c1_qb 2.2892e-16
Cw85 VDD xr1c2_q 1.4583e-16
Cw86 VDD xr1c2_qb 2.2892e-16
Cw87 VDD xr2c0_q 1.4161e-16
Cw88 VDD xr2c0_qb 2.2466e-16
Cw89 VDD xr2c1_q 1.4583e-16
Cw90 VDD xr2c1_qb 2.2892e-16
Cw91 VDD xr2c2_q 1.4583e-16
Cw92 VDD xr2c2_qb 2.2892e-16
Cw93 VSS WL0 2.72296e-15
Cw94 VSS WL1 1.34197e-15
Cw95 VSS WL2 1.34197e-15
Cw96 VSS WL2_0 1.29459e-15
Cw97 VSS WL2_1 1.0707e-15
Cw98 VSS WL2_2 1.0707e-15
Cw99 VSS xr0c0_q 1.3767e-16
Cw100 VSS xr0c0_qb 9.813e-17
Cw101 VSS xr0c1_q 1.0327e-16
Cw102 VSS xr0c1_qb 8.524e-17
Cw103 VSS xr0c2_q 1.0319e-16
Cw104 VSS xr0c2_qb 8.517e-17
Cw105 VSS xr1c0_q 1.3275e-16
Cw106 VSS xr1c0_qb 9.363e-17
Cw107 VSS xr1c1_q 9.835e-17
Cw108 VSS xr1c1_qb 8.074e-17
Cw109 VSS xr1c2_q 9.827e-17
Cw110 VSS xr1c2_qb 8.068e-17
Cw111 VSS xr2c0_q 1.3275e-16
Cw112 VSS xr2c0_qb 9.363e-17
Cw113 VSS xr2c1_q 9.835e-17
Cw114 VSS xr2c1_qb 8.074e-17
Cw115 VSS xr2c2_q 9.827e-17
Cw116 VSS xr2c2_qb 8.068e-17
Cw117 WL0 WL1 1.4821e-16
Cw118 WL0 WL2_0 1.19658e-14
Cw119 WL0 WL2_1 7.43e-18
Cw120 WL0 xr0c0_q 7.133e-17
Cw121 WL0 xr0c0_qb 1.804e-17
Cw122 WL0 xr0c1_q 7.135e-17
Cw123 WL0 xr0c1_qb 1.804e-17
Cw124 WL0 xr0c2_q 7.135e-17
Cw125 WL0 xr0c2_qb 1.804e-17
Cw126 WL1 WL2 1.11235e-15
Cw127 WL1 WL2_0 7.43e-18
Cw128 WL1 WL2_1 1.19658e-14
Cw129 WL1 WL2_2 6.5e-18
Cw130 WL1 xr1c0_q 7.133e-17
Cw131 WL1 xr1c0_qb 1.804e-17
Cw132 WL1 xr1c1_q 7.135e-17
Cw133 WL1 xr1c1_qb 1.804e-17
Cw134 WL1 xr1c2_q 7.135e-17
Cw135 WL1 xr1c2_qb 1.804e-17
Cw136 WL1 xr2c0_q 1.24e-18
Cw137 WL1 xr2c0_qb 1.21e-18
Cw138 WL1 xr2c1_q 1.24e-18
Cw139 WL1 xr2c1_qb 1.21e-18
Cw140 WL1 xr2c2_q 1.24e-18
Cw141 WL1 xr2c2_qb 1.21e-18
Cw142 WL2 WL2_1 6.5e-18
Cw143 WL2 WL2_2 1.19658e-14
Cw144 WL2 xr1c0_q 1.24e-18
Cw145 WL2 xr1c0_qb 1.21e-18
Cw146 WL2 xr1c1_q 1.24e-18
Cw147 WL2 xr1c1_qb 1.21e-18
Cw148 WL2 xr1c2_q 1.24e-18
Cw149 WL2 xr1c2_qb 1.21e-18
Cw150 WL2 xr2c0_q 7.133e-17
Cw151 WL2 xr2c0_qb 1.804e-17
Cw152 WL2 xr2c1_q 7.135e-17
Cw153 WL2 xr2c1_qb 1.804e-17
Cw154 WL2 xr2c2_q 7.135e-17
Cw155 WL2 xr2c2_qb 1.804e-17
Cw156 WL2_0 WL2_1 1.49844e-15
Cw157 WL2_0 xr0c0_q 2.118e-17
Cw158 WL2_0 xr0c0_qb 7.91e-17
Cw159 WL2_0 xr0c1_q 2.508e-17
Cw160 WL2_0 xr0c1_qb 8.098e-17
Cw161 WL2_0 xr0c2_q 2.508e-17
Cw162 WL2_0 xr0c2_qb 8.098e-17
Cw163 WL2_0 xr1c0_q 1.57e-18
Cw164 WL2_0 xr1c0_qb 1.75e-18
Cw165 WL2_0 xr1c1_q 1.57e-18
Cw166 WL2_0 xr1c1_qb 1.75e-18
Cw167 WL2_0 xr1c2_q 1.57e-18
Cw168 WL2_0 xr1c2_qb 1.75e-18
Cw169 WL2_1 WL2_2 1.9659e-16
Cw170 WL2_1 xr0c0_q 1.57e-18
Cw171 WL2_1 xr0c0_qb 1.75e-18
Cw172 WL2_1 xr0c1_q 1.57e-18
Cw173 WL2_1 xr0c1_qb 1.75e-18
Cw174 WL2_1 xr0c2_q 1.57e-18
Cw175 WL2_1 xr0c2_qb 1.75e-18
Cw176 WL2_1 xr1c0_q 2.118e-17
Cw177 WL2_1 xr1c0_qb 7.91e-17
Cw178 WL2_1 xr1c1_q 2.508e-17
Cw179 WL2_1 xr1c1_qb 8.098e-17
Cw180 WL2_1 xr1c2_q 2.508e-17
Cw181 WL2_1 xr1c2_qb 8.098e-17
Cw182 WL2_2 xr2c0_q 2.118e-17
Cw183 WL2_2 xr2c0_qb 7.91e-17
Cw184 WL2_2 xr2c1_q 2.508e-17
Cw185 WL2_2 xr2c1_qb 8.098e-17
Cw186 WL2_2 xr2c2_q 2.508e-17
Cw187 WL2_2 xr2c2_qb 8.098e-17
Cw188 xr0c0_q xr0c0_qb 3.5425e-16
Cw189 xr0c0_q xr0c1_qb 5.25e-18
Cw190 xr0c0_q xr1c0_q 7.53e-18
Cw191 xr0c0_qb xr0c1_q 2.26e-17
Cw192 xr0c0_qb xr1c0_qb 7.79e-18
Cw193 xr0c1_q xr0c1_qb 3.5425e-16
Cw194 xr0c1_q xr0c2_qb 5.25e-18
Cw195 xr0c1_q xr1c1_q 7.53e-18
Cw196 xr0c1_qb xr0c2_q 2.26e-17
Cw197 xr0c1_qb xr1c1_qb 7.79e-18
Cw198 xr0c2_q xr0c2_qb 3.5425e-16
Cw199 xr0c2_q xr1c2_q 7.53e-18
Cw200 xr0c2_qb xr1c2_qb 7.79e-18
Cw201 xr1c0_q xr1c0_qb 3.5425e-16
Cw202 xr1c0_q xr1c1_qb 5.25e-18
Cw203 xr1c0_q xr2c0_q 4.04e-18
Cw204 xr1c0_qb xr1c1_q 2.26e-17
Cw205 xr1c0_qb xr2c0_qb 3.71e-18
Cw206 xr1c1_q xr1c1_qb 3.5425e-16
Cw207 xr1c1_q xr1c2_qb 5.25e-18
Cw208 xr1c1_q xr2c1_q 4.04e-18
Cw209 xr1c1_qb xr1c2_q 2.26e-17
Cw210 xr1c1_qb xr2c1_qb 3.71e-18
Cw211 xr1c2_q xr1c2_qb 3.5425e-16
Cw212 xr1c2_q xr2c2_q 4.04e-18
Cw213 xr1c2_qb xr2c2_qb 3.71e-18
Cw214 xr2c0_q xr2c0_qb 3.5425e-16
Cw215 xr2c0_q xr2c1_qb 5.25e-18
Cw216 xr2c0_qb xr2c1_q 2.26e-17
Cw217 xr2c1_q xr2c1_qb 3.5425e-16
Cw218 xr2c1_q xr2c2_qb 5.25e-18
Cw219 xr2c1_qb xr2c2_q 2.26e-17
Cw220 xr2c2_q xr2c2_qb 3.5425e-16
.ends array
