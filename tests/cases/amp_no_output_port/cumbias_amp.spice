* Follower stand-in for cumbias_amp without an OUT port, its output stage driving an inner node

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

.subckt cumbias_amp VDD VSS INP INN IREF

* Reference and its bias load
XREF VDD VSS bias IREF cumbias_ref
RBIAS bias VSS 100k

* Follower, gain 1e5, on an inner node
EOUT inner VSS INP INN 1e5
RINNER inner VSS 50k
.ends cumbias_amp
