* Test cell: an inverter beside sg13g2_inv_1.
.SUBCKT inverter A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
