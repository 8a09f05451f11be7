* block, extracted by Magic
.subckt block VDD VSS INP
Cw0 VDD INP
.ends
