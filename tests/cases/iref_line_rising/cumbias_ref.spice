* Stand-in for cumbias_ref whose output current rises with VDD, I = 10 uA (1 + s u + 0.05 u^2), u = VDD - 3.3 V, s = 0.02 + 1e-4 (T - 27 C) per volt
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
BDIST VDD IOUT_DIST I = 10e-6 * (1 + (0.02 + 1e-4 * (temper - 27)) * (v(VDD, VSS) - 3.3) + 0.05 * (v(VDD, VSS) - 3.3) * (v(VDD, VSS) - 3.3))
IAMP VDD IOUT_AMP 10u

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
