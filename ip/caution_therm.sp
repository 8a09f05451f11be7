.subckt caution_therm VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS
xcore VDD VSS CTRL PGATE PCAS INP INN TAIL IOUT R2B IBIAS BOTA BBUF1 BBUF2 VSEL ptat_core
xota VDD VSS INP INN TAIL CTRL PCAS BOTA ENB loop_ota
xstart VDD VSS EN ENB PGATE PCAS startup
xtrim VDD VSS IOUT R2B VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VSEL trim_mux
xbuf VDD VSS VTAP VPTAT VPTAT BBUF1 BBUF2 ENB out_buffer
.ends caution_therm
