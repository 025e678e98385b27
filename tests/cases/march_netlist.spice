* march bench case: a macro whose array cells carry shuffled names, cell k at (word * 16 + bit) * 37 mod 256
.subckt bitcell BL WL WL2 VDD VSS
XAXL BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u
XAXR BL WL2 QB VSS sg13_lv_nmos w=0.2u l=0.13u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends

.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3
+ WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6
+ WL2_7 WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15 VDD VSS
xcell0 BL0 WL0 WL2_0 VDD VSS bitcell
xcell37 BL1 WL0 WL2_0 VDD VSS bitcell
xcell74 BL2 WL0 WL2_0 VDD VSS bitcell
xcell111 BL3 WL0 WL2_0 VDD VSS bitcell
xcell148 BL4 WL0 WL2_0 VDD VSS bitcell
xcell185 BL5 WL0 WL2_0 VDD VSS bitcell
xcell222 BL6 WL0 WL2_0 VDD VSS bitcell
xcell3 BL7 WL0 WL2_0 VDD VSS bitcell
xcell40 BL8 WL0 WL2_0 VDD VSS bitcell
xcell77 BL9 WL0 WL2_0 VDD VSS bitcell
xcell114 BL10 WL0 WL2_0 VDD VSS bitcell
xcell151 BL11 WL0 WL2_0 VDD VSS bitcell
xcell188 BL12 WL0 WL2_0 VDD VSS bitcell
xcell225 BL13 WL0 WL2_0 VDD VSS bitcell
xcell6 BL14 WL0 WL2_0 VDD VSS bitcell
xcell43 BL15 WL0 WL2_0 VDD VSS bitcell
xcell80 BL0 WL1 WL2_1 VDD VSS bitcell
xcell117 BL1 WL1 WL2_1 VDD VSS bitcell
xcell154 BL2 WL1 WL2_1 VDD VSS bitcell
xcell191 BL3 WL1 WL2_1 VDD VSS bitcell
xcell228 BL4 WL1 WL2_1 VDD VSS bitcell
xcell9 BL5 WL1 WL2_1 VDD VSS bitcell
xcell46 BL6 WL1 WL2_1 VDD VSS bitcell
xcell83 BL7 WL1 WL2_1 VDD VSS bitcell
xcell120 BL8 WL1 WL2_1 VDD VSS bitcell
xcell157 BL9 WL1 WL2_1 VDD VSS bitcell
xcell194 BL10 WL1 WL2_1 VDD VSS bitcell
xcell231 BL11 WL1 WL2_1 VDD VSS bitcell
xcell12 BL12 WL1 WL2_1 VDD VSS bitcell
xcell49 BL13 WL1 WL2_1 VDD VSS bitcell
xcell86 BL14 WL1 WL2_1 VDD VSS bitcell
xcell123 BL15 WL1 WL2_1 VDD VSS bitcell
xcell160 BL0 WL2 WL2_2 VDD VSS bitcell
xcell197 BL1 WL2 WL2_2 VDD VSS bitcell
xcell234 BL2 WL2 WL2_2 VDD VSS bitcell
xcell15 BL3 WL2 WL2_2 VDD VSS bitcell
xcell52 BL4 WL2 WL2_2 VDD VSS bitcell
xcell89 BL5 WL2 WL2_2 VDD VSS bitcell
xcell126 BL6 WL2 WL2_2 VDD VSS bitcell
xcell163 BL7 WL2 WL2_2 VDD VSS bitcell
xcell200 BL8 WL2 WL2_2 VDD VSS bitcell
xcell237 BL9 WL2 WL2_2 VDD VSS bitcell
xcell18 BL10 WL2 WL2_2 VDD VSS bitcell
xcell55 BL11 WL2 WL2_2 VDD VSS bitcell
xcell92 BL12 WL2 WL2_2 VDD VSS bitcell
xcell129 BL13 WL2 WL2_2 VDD VSS bitcell
xcell166 BL14 WL2 WL2_2 VDD VSS bitcell
xcell203 BL15 WL2 WL2_2 VDD VSS bitcell
xcell240 BL0 WL3 WL2_3 VDD VSS bitcell
xcell21 BL1 WL3 WL2_3 VDD VSS bitcell
xcell58 BL2 WL3 WL2_3 VDD VSS bitcell
xcell95 BL3 WL3 WL2_3 VDD VSS bitcell
xcell132 BL4 WL3 WL2_3 VDD VSS bitcell
xcell169 BL5 WL3 WL2_3 VDD VSS bitcell
xcell206 BL6 WL3 WL2_3 VDD VSS bitcell
xcell243 BL7 WL3 WL2_3 VDD VSS bitcell
xcell24 BL8 WL3 WL2_3 VDD VSS bitcell
xcell61 BL9 WL3 WL2_3 VDD VSS bitcell
xcell98 BL10 WL3 WL2_3 VDD VSS bitcell
xcell135 BL11 WL3 WL2_3 VDD VSS bitcell
xcell172 BL12 WL3 WL2_3 VDD VSS bitcell
xcell209 BL13 WL3 WL2_3 VDD VSS bitcell
xcell246 BL14 WL3 WL2_3 VDD VSS bitcell
xcell27 BL15 WL3 WL2_3 VDD VSS bitcell
xcell64 BL0 WL4 WL2_4 VDD VSS bitcell
xcell101 BL1 WL4 WL2_4 VDD VSS bitcell
xcell138 BL2 WL4 WL2_4 VDD VSS bitcell
xcell175 BL3 WL4 WL2_4 VDD VSS bitcell
xcell212 BL4 WL4 WL2_4 VDD VSS bitcell
xcell249 BL5 WL4 WL2_4 VDD VSS bitcell
xcell30 BL6 WL4 WL2_4 VDD VSS bitcell
xcell67 BL7 WL4 WL2_4 VDD VSS bitcell
xcell104 BL8 WL4 WL2_4 VDD VSS bitcell
xcell141 BL9 WL4 WL2_4 VDD VSS bitcell
xcell178 BL10 WL4 WL2_4 VDD VSS bitcell
xcell215 BL11 WL4 WL2_4 VDD VSS bitcell
xcell252 BL12 WL4 WL2_4 VDD VSS bitcell
xcell33 BL13 WL4 WL2_4 VDD VSS bitcell
xcell70 BL14 WL4 WL2_4 VDD VSS bitcell
xcell107 BL15 WL4 WL2_4 VDD VSS bitcell
xcell144 BL0 WL5 WL2_5 VDD VSS bitcell
xcell181 BL1 WL5 WL2_5 VDD VSS bitcell
xcell218 BL2 WL5 WL2_5 VDD VSS bitcell
xcell255 BL3 WL5 WL2_5 VDD VSS bitcell
xcell36 BL4 WL5 WL2_5 VDD VSS bitcell
xcell73 BL5 WL5 WL2_5 VDD VSS bitcell
xcell110 BL6 WL5 WL2_5 VDD VSS bitcell
xcell147 BL7 WL5 WL2_5 VDD VSS bitcell
xcell184 BL8 WL5 WL2_5 VDD VSS bitcell
xcell221 BL9 WL5 WL2_5 VDD VSS bitcell
xcell2 BL10 WL5 WL2_5 VDD VSS bitcell
xcell39 BL11 WL5 WL2_5 VDD VSS bitcell
xcell76 BL12 WL5 WL2_5 VDD VSS bitcell
xcell113 BL13 WL5 WL2_5 VDD VSS bitcell
xcell150 BL14 WL5 WL2_5 VDD VSS bitcell
xcell187 BL15 WL5 WL2_5 VDD VSS bitcell
xcell224 BL0 WL6 WL2_6 VDD VSS bitcell
xcell5 BL1 WL6 WL2_6 VDD VSS bitcell
xcell42 BL2 WL6 WL2_6 VDD VSS bitcell
xcell79 BL3 WL6 WL2_6 VDD VSS bitcell
xcell116 BL4 WL6 WL2_6 VDD VSS bitcell
xcell153 BL5 WL6 WL2_6 VDD VSS bitcell
xcell190 BL6 WL6 WL2_6 VDD VSS bitcell
xcell227 BL7 WL6 WL2_6 VDD VSS bitcell
xcell8 BL8 WL6 WL2_6 VDD VSS bitcell
xcell45 BL9 WL6 WL2_6 VDD VSS bitcell
xcell82 BL10 WL6 WL2_6 VDD VSS bitcell
xcell119 BL11 WL6 WL2_6 VDD VSS bitcell
xcell156 BL12 WL6 WL2_6 VDD VSS bitcell
xcell193 BL13 WL6 WL2_6 VDD VSS bitcell
xcell230 BL14 WL6 WL2_6 VDD VSS bitcell
xcell11 BL15 WL6 WL2_6 VDD VSS bitcell
xcell48 BL0 WL7 WL2_7 VDD VSS bitcell
xcell85 BL1 WL7 WL2_7 VDD VSS bitcell
xcell122 BL2 WL7 WL2_7 VDD VSS bitcell
xcell159 BL3 WL7 WL2_7 VDD VSS bitcell
xcell196 BL4 WL7 WL2_7 VDD VSS bitcell
xcell233 BL5 WL7 WL2_7 VDD VSS bitcell
xcell14 BL6 WL7 WL2_7 VDD VSS bitcell
xcell51 BL7 WL7 WL2_7 VDD VSS bitcell
xcell88 BL8 WL7 WL2_7 VDD VSS bitcell
xcell125 BL9 WL7 WL2_7 VDD VSS bitcell
xcell162 BL10 WL7 WL2_7 VDD VSS bitcell
xcell199 BL11 WL7 WL2_7 VDD VSS bitcell
xcell236 BL12 WL7 WL2_7 VDD VSS bitcell
xcell17 BL13 WL7 WL2_7 VDD VSS bitcell
xcell54 BL14 WL7 WL2_7 VDD VSS bitcell
xcell91 BL15 WL7 WL2_7 VDD VSS bitcell
xcell128 BL0 WL8 WL2_8 VDD VSS bitcell
xcell165 BL1 WL8 WL2_8 VDD VSS bitcell
xcell202 BL2 WL8 WL2_8 VDD VSS bitcell
xcell239 BL3 WL8 WL2_8 VDD VSS bitcell
xcell20 BL4 WL8 WL2_8 VDD VSS bitcell
xcell57 BL5 WL8 WL2_8 VDD VSS bitcell
xcell94 BL6 WL8 WL2_8 VDD VSS bitcell
xcell131 BL7 WL8 WL2_8 VDD VSS bitcell
xcell168 BL8 WL8 WL2_8 VDD VSS bitcell
xcell205 BL9 WL8 WL2_8 VDD VSS bitcell
xcell242 BL10 WL8 WL2_8 VDD VSS bitcell
xcell23 BL11 WL8 WL2_8 VDD VSS bitcell
xcell60 BL12 WL8 WL2_8 VDD VSS bitcell
xcell97 BL13 WL8 WL2_8 VDD VSS bitcell
xcell134 BL14 WL8 WL2_8 VDD VSS bitcell
xcell171 BL15 WL8 WL2_8 VDD VSS bitcell
xcell208 BL0 WL9 WL2_9 VDD VSS bitcell
xcell245 BL1 WL9 WL2_9 VDD VSS bitcell
xcell26 BL2 WL9 WL2_9 VDD VSS bitcell
xcell63 BL3 WL9 WL2_9 VDD VSS bitcell
xcell100 BL4 WL9 WL2_9 VDD VSS bitcell
xcell137 BL5 WL9 WL2_9 VDD VSS bitcell
xcell174 BL6 WL9 WL2_9 VDD VSS bitcell
xcell211 BL7 WL9 WL2_9 VDD VSS bitcell
xcell248 BL8 WL9 WL2_9 VDD VSS bitcell
xcell29 BL9 WL9 WL2_9 VDD VSS bitcell
xcell66 BL10 WL9 WL2_9 VDD VSS bitcell
xcell103 BL11 WL9 WL2_9 VDD VSS bitcell
xcell140 BL12 WL9 WL2_9 VDD VSS bitcell
xcell177 BL13 WL9 WL2_9 VDD VSS bitcell
xcell214 BL14 WL9 WL2_9 VDD VSS bitcell
xcell251 BL15 WL9 WL2_9 VDD VSS bitcell
xcell32 BL0 WL10 WL2_10 VDD VSS bitcell
xcell69 BL1 WL10 WL2_10 VDD VSS bitcell
xcell106 BL2 WL10 WL2_10 VDD VSS bitcell
xcell143 BL3 WL10 WL2_10 VDD VSS bitcell
xcell180 BL4 WL10 WL2_10 VDD VSS bitcell
xcell217 BL5 WL10 WL2_10 VDD VSS bitcell
xcell254 BL6 WL10 WL2_10 VDD VSS bitcell
xcell35 BL7 WL10 WL2_10 VDD VSS bitcell
xcell72 BL8 WL10 WL2_10 VDD VSS bitcell
xcell109 BL9 WL10 WL2_10 VDD VSS bitcell
xcell146 BL10 WL10 WL2_10 VDD VSS bitcell
xcell183 BL11 WL10 WL2_10 VDD VSS bitcell
xcell220 BL12 WL10 WL2_10 VDD VSS bitcell
xcell1 BL13 WL10 WL2_10 VDD VSS bitcell
xcell38 BL14 WL10 WL2_10 VDD VSS bitcell
xcell75 BL15 WL10 WL2_10 VDD VSS bitcell
xcell112 BL0 WL11 WL2_11 VDD VSS bitcell
xcell149 BL1 WL11 WL2_11 VDD VSS bitcell
xcell186 BL2 WL11 WL2_11 VDD VSS bitcell
xcell223 BL3 WL11 WL2_11 VDD VSS bitcell
xcell4 BL4 WL11 WL2_11 VDD VSS bitcell
xcell41 BL5 WL11 WL2_11 VDD VSS bitcell
xcell78 BL6 WL11 WL2_11 VDD VSS bitcell
xcell115 BL7 WL11 WL2_11 VDD VSS bitcell
xcell152 BL8 WL11 WL2_11 VDD VSS bitcell
xcell189 BL9 WL11 WL2_11 VDD VSS bitcell
xcell226 BL10 WL11 WL2_11 VDD VSS bitcell
xcell7 BL11 WL11 WL2_11 VDD VSS bitcell
xcell44 BL12 WL11 WL2_11 VDD VSS bitcell
xcell81 BL13 WL11 WL2_11 VDD VSS bitcell
xcell118 BL14 WL11 WL2_11 VDD VSS bitcell
xcell155 BL15 WL11 WL2_11 VDD VSS bitcell
xcell192 BL0 WL12 WL2_12 VDD VSS bitcell
xcell229 BL1 WL12 WL2_12 VDD VSS bitcell
xcell10 BL2 WL12 WL2_12 VDD VSS bitcell
xcell47 BL3 WL12 WL2_12 VDD VSS bitcell
xcell84 BL4 WL12 WL2_12 VDD VSS bitcell
xcell121 BL5 WL12 WL2_12 VDD VSS bitcell
xcell158 BL6 WL12 WL2_12 VDD VSS bitcell
xcell195 BL7 WL12 WL2_12 VDD VSS bitcell
xcell232 BL8 WL12 WL2_12 VDD VSS bitcell
xcell13 BL9 WL12 WL2_12 VDD VSS bitcell
xcell50 BL10 WL12 WL2_12 VDD VSS bitcell
xcell87 BL11 WL12 WL2_12 VDD VSS bitcell
xcell124 BL12 WL12 WL2_12 VDD VSS bitcell
xcell161 BL13 WL12 WL2_12 VDD VSS bitcell
xcell198 BL14 WL12 WL2_12 VDD VSS bitcell
xcell235 BL15 WL12 WL2_12 VDD VSS bitcell
xcell16 BL0 WL13 WL2_13 VDD VSS bitcell
xcell53 BL1 WL13 WL2_13 VDD VSS bitcell
xcell90 BL2 WL13 WL2_13 VDD VSS bitcell
xcell127 BL3 WL13 WL2_13 VDD VSS bitcell
xcell164 BL4 WL13 WL2_13 VDD VSS bitcell
xcell201 BL5 WL13 WL2_13 VDD VSS bitcell
xcell238 BL6 WL13 WL2_13 VDD VSS bitcell
xcell19 BL7 WL13 WL2_13 VDD VSS bitcell
xcell56 BL8 WL13 WL2_13 VDD VSS bitcell
xcell93 BL9 WL13 WL2_13 VDD VSS bitcell
xcell130 BL10 WL13 WL2_13 VDD VSS bitcell
xcell167 BL11 WL13 WL2_13 VDD VSS bitcell
xcell204 BL12 WL13 WL2_13 VDD VSS bitcell
xcell241 BL13 WL13 WL2_13 VDD VSS bitcell
xcell22 BL14 WL13 WL2_13 VDD VSS bitcell
xcell59 BL15 WL13 WL2_13 VDD VSS bitcell
xcell96 BL0 WL14 WL2_14 VDD VSS bitcell
xcell133 BL1 WL14 WL2_14 VDD VSS bitcell
xcell170 BL2 WL14 WL2_14 VDD VSS bitcell
xcell207 BL3 WL14 WL2_14 VDD VSS bitcell
xcell244 BL4 WL14 WL2_14 VDD VSS bitcell
xcell25 BL5 WL14 WL2_14 VDD VSS bitcell
xcell62 BL6 WL14 WL2_14 VDD VSS bitcell
xcell99 BL7 WL14 WL2_14 VDD VSS bitcell
xcell136 BL8 WL14 WL2_14 VDD VSS bitcell
xcell173 BL9 WL14 WL2_14 VDD VSS bitcell
xcell210 BL10 WL14 WL2_14 VDD VSS bitcell
xcell247 BL11 WL14 WL2_14 VDD VSS bitcell
xcell28 BL12 WL14 WL2_14 VDD VSS bitcell
xcell65 BL13 WL14 WL2_14 VDD VSS bitcell
xcell102 BL14 WL14 WL2_14 VDD VSS bitcell
xcell139 BL15 WL14 WL2_14 VDD VSS bitcell
xcell176 BL0 WL15 WL2_15 VDD VSS bitcell
xcell213 BL1 WL15 WL2_15 VDD VSS bitcell
xcell250 BL2 WL15 WL2_15 VDD VSS bitcell
xcell31 BL3 WL15 WL2_15 VDD VSS bitcell
xcell68 BL4 WL15 WL2_15 VDD VSS bitcell
xcell105 BL5 WL15 WL2_15 VDD VSS bitcell
xcell142 BL6 WL15 WL2_15 VDD VSS bitcell
xcell179 BL7 WL15 WL2_15 VDD VSS bitcell
xcell216 BL8 WL15 WL2_15 VDD VSS bitcell
xcell253 BL9 WL15 WL2_15 VDD VSS bitcell
xcell34 BL10 WL15 WL2_15 VDD VSS bitcell
xcell71 BL11 WL15 WL2_15 VDD VSS bitcell
xcell108 BL12 WL15 WL2_15 VDD VSS bitcell
xcell145 BL13 WL15 WL2_15 VDD VSS bitcell
xcell182 BL14 WL15 WL2_15 VDD VSS bitcell
xcell219 BL15 WL15 WL2_15 VDD VSS bitcell
xcbl0 BL0 VSS cparasitic c=2f
.ends array

.subckt wispram_core CLK VDDA VSS
xdec CLK VDDA VSS rowdec
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL2_0 WL2_1 WL2_2 WL2_3 WL2_4 WL2_5 WL2_6 WL2_7
+ WL2_8 WL2_9 WL2_10 WL2_11 WL2_12 WL2_13 WL2_14 WL2_15 VDDA VSS array
.ends

.subckt wispram CLK VDD VSS
xcore CLK VDD VSS wispram_core
.ends
