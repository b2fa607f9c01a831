.subckt nopower A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XN2 Y Y VDD VSS sg13_lv_nmos w=740n l=130n
.ends
