* One-pole stand-in for cumbias_amp whose gain of -6 dB never reaches 0 dB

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

* Input capacitance. Keep it, since the loop probe's current injection divides by the current into INN.
CIN INN VSS 100f

* Stage, 0.5, pole at 1 MHz
G1 VSS n1 INP INN 1m
R1 n1 VSS 500
C1 n1 VSS 318.31p

* Output, 1 ohm behind an ideal buffer
EOUT drive VSS n1 VSS 1
ROUT drive OUT 1
.ends cumbias_amp
