* an input pin that is a 10 fF capacitor, and an output tied low through a resistor
.subckt capacitor_cell Y A VDD VSS
C1 A VSS 10f
R1 Y VSS 1k
R2 VDD VSS 1meg
.ends
