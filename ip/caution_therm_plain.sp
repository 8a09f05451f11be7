.subckt caution_therm_plain VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS
* no rf here: the ota output drives the mirror gates directly
* no select rail filter either: the trim drivers run from vdd
xcore VDD VSS CTRL CTRL PCAS INP INN TAIL IOUT R2B IBIAS BOTA BBUF1 BBUF2 VDD ptat_core_plain
xota VDD VSS INP INN TAIL CTRL PCAS BOTA ENB loop_ota
xstart VDD VSS EN ENB CTRL PCAS startup
xtrim VDD VSS IOUT R2B VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VDD trim_mux
xbuf VDD VSS VTAP VPTAT VPTAT BBUF1 BBUF2 ENB out_buffer
.ends caution_therm_plain
