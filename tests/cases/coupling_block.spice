* block, extracted by Magic
.subckt block VDD VSS INP INN TAIL PCAS
X0 f1 INP TAIL TAIL sg13_hv_pmos w=10u l=1u
Cw0 VDD INP 0.3f
Cw1 INP VDD 2e-16
Cw2 PCAS tail 1.5e-15
Cw3 VDD VSS 40f
Cw4 INN VSS 3f
C5 ctrl inn 0.25f
.ends
