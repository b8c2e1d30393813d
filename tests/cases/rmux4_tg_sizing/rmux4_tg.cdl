* 4:1 mux of a transmission-gate tree. S0 selects at the first level, S1 at the second.
* Each gate is an NMOS and a PMOS side by side with complementary gates, so TREE reaches both rails
* and needs no restorer; two inverters buffer it to Z.
* Sizes and their reasons: doc/cells.rst, rmux4_tg.
.SUBCKT rmux4_tg I0 I1 I2 I3 S0 S0_N S1 S1_N Z VDD VSS
*.PININFO I0:I I1:I I2:I I3:I S0:I S0_N:I S1:I S1_N:I Z:O VDD:B VSS:B
MN0 LOW S0_N I0 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP0 LOW S0 I0 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN1 LOW S0 I1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP1 LOW S0_N I1 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN2 HIGH S0_N I2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP2 HIGH S0 I2 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN3 HIGH S0 I3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP3 HIGH S0_N I3 VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN4 TREE S1_N LOW VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP4 TREE S1 LOW VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN5 TREE S1 HIGH VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP5 TREE S1_N HIGH VDD sg13_lv_pmos m=1 w=360.00n l=130.00n ng=1
MN6 TREE_N TREE VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MP6 TREE_N TREE VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN7 Z TREE_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 Z TREE_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
