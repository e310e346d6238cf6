* Stand-in for cumbias_dist with its worst copy and least resistance on OUT1
.subckt cumbias_dist VDD VSS IIN OUT1 OUT2 OUT3 OUT4
* input diode at 0.5 V
VSENSE IIN diode 0
RDIODE diode VSS 50k

* outputs
F1 OUT1 VSS VSENSE 1.03
R1 OUT1 VSS 30meg
F2 OUT2 VSS VSENSE 0.98
R2 OUT2 VSS 60meg
F3 OUT3 VSS VSENSE 1.01
R3 OUT3 VSS 120meg
F4 OUT4 VSS VSENSE 0.975
R4 OUT4 VSS 90meg
.ends cumbias_dist
