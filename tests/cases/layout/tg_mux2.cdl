* 2:1 mux of two transmission gates, each an NMOS and a PMOS side by side with complementary
* gates, and an output inverter; the select comes in both senses.
.SUBCKT tg_mux2 A0 A1 S S_N Z VDD VSS
*.PININFO A0:I A1:I S:I S_N:I Z:O VDD:B VSS:B
MN0 Y S_N A0 VSS sg13_lv_nmos w=420n l=130n
MP0 Y S A0 VDD sg13_lv_pmos w=640n l=130n
MN1 Y S A1 VSS sg13_lv_nmos w=420n l=130n
MP1 Y S_N A1 VDD sg13_lv_pmos w=640n l=130n
MN2 Z Y VSS VSS sg13_lv_nmos w=420n l=130n
MP2 Z Y VDD VDD sg13_lv_pmos w=640n l=130n
.ENDS
