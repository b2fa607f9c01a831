.subckt twopowers A Y Z VDD VDD2 VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP2 Z Y VDD2 VDD2 sg13_lv_pmos w=1.12u l=130n
XN2 Z Y VSS VSS sg13_lv_nmos w=740n l=130n
.ends
