* Two-input NAND, sized for a load of a few gates: the NMOS stack twice the unit width.
.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A X VSS sg13_lv_nmos w=740n l=130n
MN1 X B VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y A VDD VDD sg13_lv_pmos w=1000n l=130n
MP1 Y B VDD VDD sg13_lv_pmos w=1000n l=130n
.ENDS
