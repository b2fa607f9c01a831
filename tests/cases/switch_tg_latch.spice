* transmission-gate latch, transparent at EN=1, clocked feedback inverter
.subckt switch_tg_latch Q D EN VDD VSS
XP0 ENB EN VDD VDD sg13_lv_pmos w=1u l=130n
XN0 ENB EN VSS VSS sg13_lv_nmos w=1u l=130n
XP6 Db D VDD VDD sg13_lv_pmos w=1u l=130n
XN6 Db D VSS VSS sg13_lv_nmos w=1u l=130n
XN1 Db EN n1 VSS sg13_lv_nmos w=1u l=130n
XP1 Db ENB n1 VDD sg13_lv_pmos w=1u l=130n
XP2 n2 n1 VDD VDD sg13_lv_pmos w=1u l=130n
XN2 n2 n1 VSS VSS sg13_lv_nmos w=1u l=130n
XP3 f1 n2 VDD VDD sg13_lv_pmos w=1u l=130n
XP4 n1 EN f1 VDD sg13_lv_pmos w=1u l=130n
XN4 n1 ENB f2 VSS sg13_lv_nmos w=1u l=130n
XN3 f2 n2 VSS VSS sg13_lv_nmos w=1u l=130n
XP5 Q n1 VDD VDD sg13_lv_pmos w=1u l=130n
XN5 Q n1 VSS VSS sg13_lv_nmos w=1u l=130n
.ends
