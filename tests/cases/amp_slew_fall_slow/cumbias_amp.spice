* Slewing stand-in for cumbias_amp, rising at 30 V/us and falling at 15 V/us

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

* Slewing stage, 30 uA up and 15 uA down into 1 pF
BSLEW VSS s I = min(max(1m * (v(INP) - v(INN)), -15u), 30u)
CS s VSS 1p
RS s VSS 1g

* Output, 1 ohm behind an ideal buffer
EOUT drive VSS s VSS 1
ROUT drive OUT 1
.ends cumbias_amp
