* Rising-edge D flip-flop with an active-high reset, 32 devices. Local clock inverters make
* CLK_N and CLK_B. Master: a clocked inverter writes D onto T1 while CLK = 0, M = NOR(T1, R),
* and a clocked inverter feeds M back onto T1 while CLK = 1. Slave: a clocked inverter writes M
* onto T2 while CLK = 1, S = NOR(T2, R), and a clocked inverter feeds S back onto T2 while
* CLK = 0. Two inverters drive Q from S.
.SUBCKT dff_r D CLK R Q VDD VSS
*.PININFO D:I CLK:I R:I Q:O VDD:B VSS:B
MN0 CLK_N CLK VSS VSS sg13_lv_nmos w=420n l=130n
MP0 CLK_N CLK VDD VDD sg13_lv_pmos w=640n l=130n
MN1 CLK_B CLK_N VSS VSS sg13_lv_nmos w=420n l=130n
MP1 CLK_B CLK_N VDD VDD sg13_lv_pmos w=640n l=130n
MN2 XN0 D VSS VSS sg13_lv_nmos w=640n l=130n
MN3 T1 CLK_N XN0 VSS sg13_lv_nmos w=640n l=130n
MP2 XP0 D VDD VDD sg13_lv_pmos w=960n l=130n
MP3 T1 CLK_B XP0 VDD sg13_lv_pmos w=960n l=130n
MN4 M T1 VSS VSS sg13_lv_nmos w=420n l=130n
MN5 M R VSS VSS sg13_lv_nmos w=420n l=130n
MP4 XP1 R VDD VDD sg13_lv_pmos w=960n l=130n
MP5 M T1 XP1 VDD sg13_lv_pmos w=960n l=130n
MN6 XN1 M VSS VSS sg13_lv_nmos w=300n l=130n
MN7 T1 CLK_B XN1 VSS sg13_lv_nmos w=300n l=130n
MP6 XP2 M VDD VDD sg13_lv_pmos w=300n l=130n
MP7 T1 CLK_N XP2 VDD sg13_lv_pmos w=300n l=130n
MN8 XN3 M VSS VSS sg13_lv_nmos w=640n l=130n
MN9 T2 CLK_B XN3 VSS sg13_lv_nmos w=640n l=130n
MP8 XP3 M VDD VDD sg13_lv_pmos w=960n l=130n
MP9 T2 CLK_N XP3 VDD sg13_lv_pmos w=960n l=130n
MN10 S T2 VSS VSS sg13_lv_nmos w=420n l=130n
MN11 S R VSS VSS sg13_lv_nmos w=420n l=130n
MP10 XP4 R VDD VDD sg13_lv_pmos w=960n l=130n
MP11 S T2 XP4 VDD sg13_lv_pmos w=960n l=130n
MN12 XN4 S VSS VSS sg13_lv_nmos w=300n l=130n
MN13 T2 CLK_N XN4 VSS sg13_lv_nmos w=300n l=130n
MP12 XP5 S VDD VDD sg13_lv_pmos w=300n l=130n
MP13 T2 CLK_B XP5 VDD sg13_lv_pmos w=300n l=130n
MN14 Q_B S VSS VSS sg13_lv_nmos w=420n l=130n
MP14 Q_B S VDD VDD sg13_lv_pmos w=640n l=130n
MN15 Q Q_B VSS VSS sg13_lv_nmos w=640n l=130n
MP15 Q Q_B VDD VDD sg13_lv_pmos w=960n l=130n
.ENDS
