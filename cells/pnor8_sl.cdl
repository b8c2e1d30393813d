* Pseudo-NMOS 8-input NOR with a sleep input: Z = NOR(A0..A7, SL). While SL = 0 the PMOS load MP0
* is on and any input high pulls Z low against it (a ratioed low, drawing static current); SL = 1
* turns the load off and the clamp MN8 holds Z low, so the cell draws only leakage in standby.
* Sizes and their reasons: doc/cells.rst, pnor8_sl.
.SUBCKT pnor8_sl A0 A1 A2 A3 A4 A5 A6 A7 SL Z VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I SL:I Z:O VDD:B VSS:B
MN0 Z A0 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 Z A1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 Z A2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 Z A3 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN4 Z A4 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 Z A5 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 Z A6 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 Z A7 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 Z SL VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 Z SL VDD VDD sg13_lv_pmos m=1 w=300.00n l=400.00n ng=1
.ENDS
