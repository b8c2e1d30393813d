.SUBCKT wide_latch D WE Q Q_N VDD VSS
*.PININFO D:I WE:I Q:O Q_N:O VDD:B VSS:B
MN0 D_N D VSS VSS sg13_lv_nmos w=500n l=130n
MP0 D_N D VDD VDD sg13_lv_pmos w=700n l=130n
MN1 S_N S VSS VSS sg13_lv_nmos w=400n l=130n
MP1 S_N S VDD VDD sg13_lv_pmos w=300n l=130n
MN2 S S_N VSS VSS sg13_lv_nmos w=400n l=130n
MP2 S S_N VDD VDD sg13_lv_pmos w=300n l=130n
MN3 S_N WE X1 VSS sg13_lv_nmos w=800n l=130n
MN4 X1 D VSS VSS sg13_lv_nmos w=800n l=130n
MN5 S WE X2 VSS sg13_lv_nmos w=800n l=130n
MN6 X2 D_N VSS VSS sg13_lv_nmos w=800n l=130n
MN7 Q S_N VSS VSS sg13_lv_nmos w=500n l=130n
MP7 Q S_N VDD VDD sg13_lv_pmos w=700n l=130n
MN8 Q_N S VSS VSS sg13_lv_nmos w=500n l=130n
MP8 Q_N S VDD VDD sg13_lv_pmos w=700n l=130n
.ENDS
