* stand-ins for a cell whose held outputs sag when A rises: Y is held high and Z held low
* each output sits on a divider of 1 kohm in all, so it settles at the share of VDD that its top or bottom resistor takes

.subckt hidden_sag_under Y Z A VDD VSS
ry VDD Y 99
sy Y VSS A VSS sag_901
rz Z VSS 99
sz VDD Z A VSS sag_901
.model sag_901 sw vt=0.6 vh=0 ron=901 roff=1e12
.ends hidden_sag_under

.subckt hidden_sag_high_over Y Z A VDD VSS
ry VDD Y 101
sy Y VSS A VSS sag_899
rz Z VSS 99
sz VDD Z A VSS sag_901
.model sag_899 sw vt=0.6 vh=0 ron=899 roff=1e12
.model sag_901 sw vt=0.6 vh=0 ron=901 roff=1e12
.ends hidden_sag_high_over

.subckt hidden_sag_low_over Y Z A VDD VSS
ry VDD Y 99
sy Y VSS A VSS sag_901
rz Z VSS 101
sz VDD Z A VSS sag_899
.model sag_899 sw vt=0.6 vh=0 ron=899 roff=1e12
.model sag_901 sw vt=0.6 vh=0 ron=901 roff=1e12
.ends hidden_sag_low_over
