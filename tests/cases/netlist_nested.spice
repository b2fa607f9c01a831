* two inverters in a wrapper, with continuation lines and suffixes
.subckt nest_inv A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=130.00n ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=740.00N l=0.13U ng=1 m=1
.ends

.subckt nest_pair A Y VDD VSS
X1 A mid VDD VSS nest_inv
X2 mid Y VDD VSS nest_inv
.ends

.subckt nest_top A Y VDD VSS
XA A mid VDD VSS nest_pair
XB mid Y VDD VSS nest_inv
.ends
