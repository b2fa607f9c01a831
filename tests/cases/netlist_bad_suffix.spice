.subckt badsuffix A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN1 Y A VSS VSS sg13_lv_nmos w=740q l=130n
.ends
