* 2:1 mux with a local select inverter: an AOI22-shaped select stage and an output inverter.
.SUBCKT mux2 A0 A1 S Z VDD VSS
*.PININFO A0:I A1:I S:I Z:O VDD:B VSS:B
MN0 S_N S VSS VSS sg13_lv_nmos w=420n l=130n
MP0 S_N S VDD VDD sg13_lv_pmos w=640n l=130n
MN1 X0 A0 VSS VSS sg13_lv_nmos w=640n l=130n
MN2 ZN S_N X0 VSS sg13_lv_nmos w=640n l=130n
MN3 X1 A1 VSS VSS sg13_lv_nmos w=640n l=130n
MN4 ZN S X1 VSS sg13_lv_nmos w=640n l=130n
MP1 Y0 A0 VDD VDD sg13_lv_pmos w=960n l=130n
MP2 ZN S Y0 VDD sg13_lv_pmos w=960n l=130n
MP3 Y1 A1 VDD VDD sg13_lv_pmos w=960n l=130n
MP4 ZN S_N Y1 VDD sg13_lv_pmos w=960n l=130n
MN5 Z ZN VSS VSS sg13_lv_nmos w=640n l=130n
MP5 Z ZN VDD VDD sg13_lv_pmos w=960n l=130n
.ENDS
