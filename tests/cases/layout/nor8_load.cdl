* Eight-input NMOS pull-down with a PMOS load gated by EN_N: Z = NOR(A0..A7) while EN_N = 0.
* The load is long and narrow, so one input high pulls Z near VSS against it.
.SUBCKT nor8_load A0 A1 A2 A3 A4 A5 A6 A7 EN_N Z VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I EN_N:I Z:O VDD:B VSS:B
MN0 Z A0 VSS VSS sg13_lv_nmos w=500n l=130n
MN1 Z A1 VSS VSS sg13_lv_nmos w=500n l=130n
MN2 Z A2 VSS VSS sg13_lv_nmos w=500n l=130n
MN3 Z A3 VSS VSS sg13_lv_nmos w=500n l=130n
MN4 Z A4 VSS VSS sg13_lv_nmos w=500n l=130n
MN5 Z A5 VSS VSS sg13_lv_nmos w=500n l=130n
MN6 Z A6 VSS VSS sg13_lv_nmos w=500n l=130n
MN7 Z A7 VSS VSS sg13_lv_nmos w=500n l=130n
MP0 Z EN_N VDD VDD sg13_lv_pmos w=300n l=500n
.ENDS
