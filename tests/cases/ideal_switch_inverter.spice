* an inverter of two ideal switches, so the supply charges nothing but the load
.subckt ideal_switch_inverter Y A VDD VSS
S1 VDD Y VDD A ideal
S2 Y VSS A VSS ideal
.model ideal sw vt=0.6 vh=0 ron=1k roff=1e12
.ends
