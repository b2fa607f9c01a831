* cross-coupled NAND pair, QA = !(SB & QB), QB = !(RB & QA)
.subckt switch_nand_pair QA QB SB RB VDD VSS
XP1 QA SB VDD VDD sg13_lv_pmos w=1u l=130n
XP2 QA QB VDD VDD sg13_lv_pmos w=1u l=130n
XN1 QA SB a1 VSS sg13_lv_nmos w=1u l=130n
XN2 a1 QB VSS VSS sg13_lv_nmos w=1u l=130n
XP3 QB RB VDD VDD sg13_lv_pmos w=1u l=130n
XP4 QB QA VDD VDD sg13_lv_pmos w=1u l=130n
XN3 QB RB b1 VSS sg13_lv_nmos w=1u l=130n
XN4 b1 QA VSS VSS sg13_lv_nmos w=1u l=130n
.ends
