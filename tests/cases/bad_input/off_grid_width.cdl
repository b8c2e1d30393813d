.SUBCKT off_grid_width A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=302n l=130n
MP0 Z A VDD VDD sg13_lv_pmos w=450n l=130n
.ENDS
