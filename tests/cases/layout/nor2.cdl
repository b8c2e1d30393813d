* Two-input NOR: the PMOS stack near the widest device the band holds.
.SUBCKT nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=600n l=130n
MN1 Y B VSS VSS sg13_lv_nmos w=600n l=130n
MP0 X A VDD VDD sg13_lv_pmos w=1120n l=130n
MP1 Y B X VDD sg13_lv_pmos w=1120n l=130n
.ENDS
