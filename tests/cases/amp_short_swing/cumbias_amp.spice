* Slewing stand-in for cumbias_amp whose output stops near 1.82 V, below the step's 80 % level of 1.95 V

* Stand-in for cumbias_ref with 10 uA out of each output
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
IAMP VDD IOUT_AMP 10u
IDIST VDD IOUT_DIST 10u

* Nodes named by the benches' node sets
RPG1 pg1 VSS 1meg
RG2 g2 VSS 1meg
RR0 r0 VSS 1meg
RPG2 pg2 VSS 1meg
RNG2 ng2 VSS 1meg
RRP rp VSS 1meg
RN1 n1 VSS 1meg
RPO po VSS 1meg
.ends cumbias_ref

.subckt cumbias_amp VDD VSS INP INN OUT IREF

* Reference and its bias load
XREF VDD VSS bias IREF cumbias_ref
RBIAS bias VSS 100k

* Slewing stage, 20 uA up and 30 uA down into 1 pF
BSLEW VSS s I = min(max(1m * (v(INP) - v(INN)), -30u), 20u)
CS s VSS 1p
RS s VSS 1g

* Clamp, 1 mS above 1.8 V
BCLAMP s VSS I = 1m * max(v(s) - 1.8, 0)

* Output, 1 ohm behind an ideal buffer
EOUT drive VSS s VSS 1
ROUT drive OUT 1
.ends cumbias_amp
