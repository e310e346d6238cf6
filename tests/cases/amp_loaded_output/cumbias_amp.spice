* Two-pole stand-in for cumbias_amp as amp_two_pole, with 10 kohm at its output and 2 pF at INN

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
CIN INN VSS 2p

* First stage, 40 dB, pole at 1 kHz
G1 VSS n1 INP INN 1m
R1 n1 VSS 100k
C1 n1 VSS 1.59155n

* Second stage, 40 dB, pole at 20 MHz
G2 VSS n2 n1 VSS 1m
R2 n2 VSS 100k
C2 n2 VSS 79.5775f

* Output, 10 kohm behind an ideal buffer
EOUT drive VSS n2 VSS 1
ROUT drive OUT 10k
.ends cumbias_amp
