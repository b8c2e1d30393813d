* 4:1 mux of an NMOS pass tree with level restoring. S0 selects at the first level, S1 at the second.
* TREE carries a degraded high (one body-affected threshold below VDD); the sense inverter MN6/MP0
* switches low for it, and the weak restorer MP1 then pulls TREE to VDD, which shuts MP0 off.
* Sizes and their reasons: doc/cells.rst, rmux4_lr.
.SUBCKT rmux4_lr I0 I1 I2 I3 S0 S0_N S1 S1_N Z VDD VSS
*.PININFO I0:I I1:I I2:I I3:I S0:I S0_N:I S1:I S1_N:I Z:O VDD:B VSS:B
MN0 LOW S0_N I0 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN1 LOW S0 I1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN2 HIGH S0_N I2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN3 HIGH S0 I3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN4 TREE S1_N LOW VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN5 TREE S1 HIGH VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MN6 TREE_N TREE VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 TREE_N TREE VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 TREE TREE_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=300.00n ng=1
MN7 Z TREE_N VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP2 Z TREE_N VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
