* cumbias_dist, ports only, on a continued line
.subckt cumbias_dist VDD VSS IIN
+ OUT1 OUT2 OUT3 OUT4
.ends cumbias_dist
