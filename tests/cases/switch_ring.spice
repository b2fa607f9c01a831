* three inversions in a loop, enabled by EN, so the loop oscillates at EN=1
.subckt switch_ring Q EN VDD VSS
XP1 a EN VDD VDD sg13_lv_pmos w=1u l=130n
XP2 a Q VDD VDD sg13_lv_pmos w=1u l=130n
XN1 a EN n1 VSS sg13_lv_nmos w=1u l=130n
XN2 n1 Q VSS VSS sg13_lv_nmos w=1u l=130n
XP3 b a VDD VDD sg13_lv_pmos w=1u l=130n
XN3 b a VSS VSS sg13_lv_nmos w=1u l=130n
XP4 Q b VDD VDD sg13_lv_pmos w=1u l=130n
XN4 Q b VSS VSS sg13_lv_nmos w=1u l=130n
.ends
