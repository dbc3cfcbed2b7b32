* cell port lines taken from the sg13g2 kit
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_dllrq_1 Q D GATE_N
+ RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
