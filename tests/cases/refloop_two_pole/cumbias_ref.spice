* Two-pole stand-in for cumbias_ref's NTC loop, loop gain 60 dB, poles at 10 kHz on r0 and 10 MHz on g2

* Feedback device, 1 mS from gate to bulk. Keep the gate's 200 kohm, since the probe's
* current injection divides by the current into the gate.
.subckt sg13_hv_nmos d g s b
RGATE g b 200k
GCHANNEL d s g b 1m
.ends sg13_hv_nmos

.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST

* Output loads
RAMP IOUT_AMP VSS 100k
RDIST IOUT_DIST VSS 100k

* Feedback device into r0, 20 dB, pole at 10 kHz
XMN12 pg1 g2 r0 VSS sg13_hv_nmos
RPG1 pg1 VDD 10k
R0 r0 VSS 10k
C0 r0 VSS 1.59155n

* Threshold device onto g2, 1 mS into 200 kohm beside the gate's 200 kohm, 40 dB, pole at 10 MHz
GMN11 g2 VSS r0 VSS 1m
RG2 g2 VSS 200k
CG2 g2 VSS 159.155f

* Nodes named by the bench's node sets
RPG2 pg2 VSS 1meg
RNG2 ng2 VSS 1meg
RRP rp VSS 1meg
RN1 n1 VSS 1meg
RPO po VSS 1meg
.ends cumbias_ref
