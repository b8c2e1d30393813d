.SUBCKT cfgbit D WE Q Q_N VDD VSS
*.PININFO D:I WE:I Q:O Q_N:O VDD:B VSS:B
MN0 D_N D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 D_N D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 S S_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 S S_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=300.00n ng=1
MN2 S_N S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 S_N S VDD VDD sg13_lv_pmos m=1 w=300.00n l=300.00n ng=1
MN3 S_N WE WRITE_D VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 WRITE_D D VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 S WE WRITE_D_N VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN6 WRITE_D_N D_N VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN7 Q S_N VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 Q S_N VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN8 Q_N S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 Q_N S VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
.ENDS
