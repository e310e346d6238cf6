* cumbias_ref, ports only
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
.ends cumbias_ref
