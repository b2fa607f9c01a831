.subckt wrongkit A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN1 Y A VSS VSS nokit_nmos w=740n l=130n
.ends
