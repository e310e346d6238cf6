* Stand-in for cumbias_ref with an ideal 10 uA out of each output
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
IDIST VDD IOUT_DIST 10u
IAMP VDD IOUT_AMP 10u

* nodes that the bench's nodesets name
RPG1 pg1 VSS 1meg
RG2 g2 VSS 1meg
RR0 r0 VSS 1meg
RPG2 pg2 VSS 1meg
RNG2 ng2 VSS 1meg
RRP rp VSS 1meg
RN1 n1 VSS 1meg
RPO po VSS 1meg
.ends cumbias_ref
