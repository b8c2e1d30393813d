.SUBCKT max_sites_short A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 A_N A VSS VSS sg13_lv_nmos w=300n l=130n
MP0 A_N A VDD VDD sg13_lv_pmos w=450n l=130n
MN1 Z A_N X VSS sg13_lv_nmos w=600n l=130n
MN2 X B VSS VSS sg13_lv_nmos w=600n l=130n
MP1 Z A_N VDD VDD sg13_lv_pmos w=450n l=130n
MP2 Z B VDD VDD sg13_lv_pmos w=450n l=130n
.ENDS
