.SUBCKT mux4_tree I0 I1 I2 I3 S0 S0_N S1 S1_N Z VDD VSS
*.PININFO I0:I I1:I I2:I I3:I S0:I S0_N:I S1:I S1_N:I Z:O VDD:B VSS:B
MN0 LOW S0_N I0 VSS sg13_lv_nmos w=480n l=130n
MN1 LOW S0 I1 VSS sg13_lv_nmos w=480n l=130n
MN2 HIGH S0_N I2 VSS sg13_lv_nmos w=480n l=130n
MN3 HIGH S0 I3 VSS sg13_lv_nmos w=480n l=130n
MN4 TREE S1_N LOW VSS sg13_lv_nmos w=640n l=130n
MN5 TREE S1 HIGH VSS sg13_lv_nmos w=640n l=130n
MN6 TREE_N TREE VSS VSS sg13_lv_nmos w=300n l=130n
MP0 TREE_N TREE VDD VDD sg13_lv_pmos w=450n l=130n
MP1 TREE TREE_N VDD VDD sg13_lv_pmos w=300n l=400n
MN7 Z TREE_N VSS VSS sg13_lv_nmos w=400n l=130n
MP2 Z TREE_N VDD VDD sg13_lv_pmos w=640n l=130n
.ENDS
