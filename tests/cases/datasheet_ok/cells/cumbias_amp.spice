* cumbias_amp with its parts, ports only
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
.ends cumbias_ref

.subckt cumbias_opamp VDD VSS INP INN OUT IBIAS
.ends cumbias_opamp

.subckt cumbias_amp VDD VSS INP INN OUT IREF
XREF VDD VSS ibias IREF cumbias_ref
XOPAMP VDD VSS INP INN OUT ibias cumbias_opamp
.ends cumbias_amp
