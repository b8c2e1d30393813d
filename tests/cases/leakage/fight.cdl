* Test cell: an inverter whose output an always-on PMOS holds between the rails while A = 1.
.SUBCKT fight A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 Z VSS VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
