.SUBCKT undriven_net A Z VDD VSS
MN0 Z A X VSS sg13_lv_nmos w=600n l=130n
MN1 X EN_INT VSS VSS sg13_lv_nmos w=600n l=130n
MP0 Z A VDD VDD sg13_lv_pmos w=450n l=130n
MP1 Z EN_INT VDD VDD sg13_lv_pmos w=450n l=130n
.ENDS
