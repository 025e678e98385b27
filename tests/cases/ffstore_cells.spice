* cut-down cell netlist in the kit's form, for the flip-flop store's reader
.subckt sg13g2_buf_1 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nand4_1 A B C D Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
