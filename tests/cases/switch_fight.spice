* pull-up and pull-down on separate inputs, so A=0 B=1 fights and A=1 B=0 floats
.subckt switch_fight Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XN1 Y B VSS VSS sg13_lv_nmos w=1u l=130n
.ends
