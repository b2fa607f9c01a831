.subckt minv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
MN1 Y A VSS VSS sg13_hv_nmos w=740n l=130n
.ends
