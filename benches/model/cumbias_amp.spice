* cumbias_amp as its Verilog-A model, loaded by osdi from build/model/cumbias_amp.osdi
.subckt cumbias_amp VDD VSS INP INN OUT IREF
NAMP VDD VSS INP INN OUT IREF cumbias_amp_model
.ends cumbias_amp

.model cumbias_amp_model cumbias_amp
