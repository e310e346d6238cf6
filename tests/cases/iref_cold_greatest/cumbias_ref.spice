* Stand-in for cumbias_ref with a known output current I(T) = 10 uA (1 - 1e-3 (T - 27 C)), greatest at 0 C
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
BDIST VDD IOUT_DIST I = 10e-6 * (1 - 1e-3 * (temper - 27))
BAMP VDD IOUT_AMP I = 10e-6

* Nodes that the bench's node sets name
RPG1 pg1 VSS 1meg
RG2 g2 VSS 1meg
RR0 r0 VSS 1meg
RPG2 pg2 VSS 1meg
RNG2 ng2 VSS 1meg
RRP rp VSS 1meg
RN1 n1 VSS 1meg
RPO po VSS 1meg
.ends cumbias_ref
