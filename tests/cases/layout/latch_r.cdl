* Transparent-high latch with an active-high reset. A clocked inverter writes D onto T while
* G = 1; the state node Q_I = NOR(T, R), and a second clocked inverter feeds Q_I back onto T
* while G = 0. Two inverters drive Q from Q_I.
.SUBCKT latch_r D G R Q VDD VSS
*.PININFO D:I G:I R:I Q:O VDD:B VSS:B
MN0 G_N G VSS VSS sg13_lv_nmos w=420n l=130n
MP0 G_N G VDD VDD sg13_lv_pmos w=640n l=130n
MN1 XN0 D VSS VSS sg13_lv_nmos w=640n l=130n
MN2 T G XN0 VSS sg13_lv_nmos w=640n l=130n
MP1 XP0 D VDD VDD sg13_lv_pmos w=960n l=130n
MP2 T G_N XP0 VDD sg13_lv_pmos w=960n l=130n
MN3 Q_I T VSS VSS sg13_lv_nmos w=420n l=130n
MN4 Q_I R VSS VSS sg13_lv_nmos w=420n l=130n
MP3 XP1 R VDD VDD sg13_lv_pmos w=960n l=130n
MP4 Q_I T XP1 VDD sg13_lv_pmos w=960n l=130n
MN5 XN2 Q_I VSS VSS sg13_lv_nmos w=300n l=130n
MN6 T G_N XN2 VSS sg13_lv_nmos w=300n l=130n
MP5 XP2 Q_I VDD VDD sg13_lv_pmos w=300n l=130n
MP6 T G XP2 VDD sg13_lv_pmos w=300n l=130n
MN7 Q_B Q_I VSS VSS sg13_lv_nmos w=420n l=130n
MP7 Q_B Q_I VDD VDD sg13_lv_pmos w=640n l=130n
MN8 Q Q_B VSS VSS sg13_lv_nmos w=640n l=130n
MP8 Q Q_B VDD VDD sg13_lv_pmos w=960n l=130n
.ENDS
