* AND-OR-invert, Y = !(A1 & A2 | B1 & B2); two NMOS stacks, two PMOS pairs in series.
.SUBCKT aoi22 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 Y A1 XA VSS sg13_lv_nmos w=740n l=130n
MN1 XA A2 VSS VSS sg13_lv_nmos w=740n l=130n
MN2 Y B1 XB VSS sg13_lv_nmos w=740n l=130n
MN3 XB B2 VSS VSS sg13_lv_nmos w=740n l=130n
MP0 P A1 VDD VDD sg13_lv_pmos w=1120n l=130n
MP1 P A2 VDD VDD sg13_lv_pmos w=1120n l=130n
MP2 Y B1 P VDD sg13_lv_pmos w=1120n l=130n
MP3 Y B2 P VDD sg13_lv_pmos w=1120n l=130n
.ENDS
