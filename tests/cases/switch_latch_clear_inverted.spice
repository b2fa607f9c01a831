* latch open at GATE_N=0 with an active-low clear, whose only output is the inverted state
.subckt switch_latch_clear_inverted QN D GATE_N RESET_B VDD VSS
XN0 gnb GATE_N VSS VSS sg13_lv_nmos w=740n l=130n
XP0 gnb GATE_N VDD VDD sg13_lv_pmos w=840n l=130n
XN1 gnbb gnb VSS VSS sg13_lv_nmos w=740n l=130n
XP1 gnbb gnb VDD VDD sg13_lv_pmos w=840n l=130n
XN2 Db D VSS VSS sg13_lv_nmos w=550n l=130n
XP2 Db D VDD VDD sg13_lv_pmos w=840n l=130n
XN4 net61 Db VSS VSS sg13_lv_nmos w=640n l=130n
XN3 qint gnb net61 VSS sg13_lv_nmos w=640n l=130n
XP3 net59 Db VDD VDD sg13_lv_pmos w=1u l=130n
XP4 qint gnbb net59 VDD sg13_lv_pmos w=1u l=130n
XN6 net89 qint_b VSS VSS sg13_lv_nmos w=420n l=130n
XN5 qint gnbb net89 VSS sg13_lv_nmos w=420n l=130n
XP5 net92 qint_b VDD VDD sg13_lv_pmos w=420n l=130n
XP6 qint gnb net92 VDD sg13_lv_pmos w=420n l=130n
XN8 net116 RESET_B VSS VSS sg13_lv_nmos w=740n l=130n
XN7 qint_b qint net116 VSS sg13_lv_nmos w=740n l=130n
XP8 qint_b RESET_B VDD VDD sg13_lv_pmos w=1u l=130n
XP7 qint_b qint VDD VDD sg13_lv_pmos w=1u l=130n
XN9 n3 qint_b VSS VSS sg13_lv_nmos w=740n l=130n
XP9 n3 qint_b VDD VDD sg13_lv_pmos w=1u l=130n
XN10 QN n3 VSS VSS sg13_lv_nmos w=740n l=130n
XP10 QN n3 VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
