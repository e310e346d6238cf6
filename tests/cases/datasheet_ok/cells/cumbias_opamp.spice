* cumbias_opamp, ports only
.subckt cumbias_opamp VDD VSS INP INN OUT IBIAS
.ends cumbias_opamp
