* Exclusive OR from its own input inverters and an AOI22, Z = !(A & B | A_N & B_N).
.SUBCKT xor2 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 A_N A VSS VSS sg13_lv_nmos w=420n l=130n
MP0 A_N A VDD VDD sg13_lv_pmos w=640n l=130n
MN1 B_N B VSS VSS sg13_lv_nmos w=420n l=130n
MP1 B_N B VDD VDD sg13_lv_pmos w=640n l=130n
MN2 Z A X1 VSS sg13_lv_nmos w=640n l=130n
MN3 X1 B VSS VSS sg13_lv_nmos w=640n l=130n
MN4 Z A_N X2 VSS sg13_lv_nmos w=640n l=130n
MN5 X2 B_N VSS VSS sg13_lv_nmos w=640n l=130n
MP2 P A VDD VDD sg13_lv_pmos w=960n l=130n
MP3 P B VDD VDD sg13_lv_pmos w=960n l=130n
MP4 Z A_N P VDD sg13_lv_pmos w=960n l=130n
MP5 Z B_N P VDD sg13_lv_pmos w=960n l=130n
.ENDS
