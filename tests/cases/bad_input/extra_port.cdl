.SUBCKT extra_port A EN Z VDD VSS
MN0 Z A X VSS sg13_lv_nmos w=600n l=130n
MN1 X EN VSS VSS sg13_lv_nmos w=600n l=130n
MP0 Z A VDD VDD sg13_lv_pmos w=450n l=130n
MP1 Z EN VDD VDD sg13_lv_pmos w=450n l=130n
.ENDS
