* rising-edge flip-flop of two transmission-gate latches; the slave gate
* joins m2 and s1 in one component, so both loops form one strongly connected set
.subckt switch_master_slave Q CLK D VDD VSS
XP0 CKB CLK VDD VDD sg13_lv_pmos w=1u l=130n
XN0 CKB CLK VSS VSS sg13_lv_nmos w=1u l=130n
XP1 CKP CKB VDD VDD sg13_lv_pmos w=1u l=130n
XN1 CKP CKB VSS VSS sg13_lv_nmos w=1u l=130n
XP11 Db D VDD VDD sg13_lv_pmos w=1u l=130n
XN11 Db D VSS VSS sg13_lv_nmos w=1u l=130n
XN2 Db CKB m1 VSS sg13_lv_nmos w=1u l=130n
XP2 Db CKP m1 VDD sg13_lv_pmos w=1u l=130n
XP3 m2 m1 VDD VDD sg13_lv_pmos w=1u l=130n
XN3 m2 m1 VSS VSS sg13_lv_nmos w=1u l=130n
XP4 x1 m2 VDD VDD sg13_lv_pmos w=1u l=130n
XP5 m1 CKB x1 VDD sg13_lv_pmos w=1u l=130n
XN5 m1 CKP x2 VSS sg13_lv_nmos w=1u l=130n
XN4 x2 m2 VSS VSS sg13_lv_nmos w=1u l=130n
XN6 m2 CKP s1 VSS sg13_lv_nmos w=1u l=130n
XP6 m2 CKB s1 VDD sg13_lv_pmos w=1u l=130n
XP7 s2 s1 VDD VDD sg13_lv_pmos w=1u l=130n
XN7 s2 s1 VSS VSS sg13_lv_nmos w=1u l=130n
XP8 y1 s2 VDD VDD sg13_lv_pmos w=1u l=130n
XP9 s1 CKP y1 VDD sg13_lv_pmos w=1u l=130n
XN9 s1 CKB y2 VSS sg13_lv_nmos w=1u l=130n
XN8 y2 s2 VSS VSS sg13_lv_nmos w=1u l=130n
XP10 Q s2 VDD VDD sg13_lv_pmos w=1u l=130n
XN10 Q s2 VSS VSS sg13_lv_nmos w=1u l=130n
.ends
