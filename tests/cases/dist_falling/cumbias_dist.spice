* Stand-in for cumbias_dist whose OUT3 current falls as its voltage rises
.subckt cumbias_dist VDD VSS IIN OUT1 OUT2 OUT3 OUT4
* input diode at 0.5 V
VSENSE IIN diode 0
RDIODE diode VSS 50k

* outputs
F1 OUT1 VSS VSENSE 1.02
R1 OUT1 VSS 50meg
F2 OUT2 VSS VSENSE 0.97
R2 OUT2 VSS 100meg
F3 OUT3 VSS VSENSE 1.0
R3 OUT3 VSS -200meg
F4 OUT4 VSS VSENSE 0.99
R4 OUT4 VSS 400meg
.ends cumbias_dist
