* Two-pole stand-in for cumbias_ref's NTC loop with its nets split into pieces, as extraction with wire resistance writes them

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

* Feedback device into r0, 20 dB, pole at 10 kHz, every terminal on a piece
XMN12 pg1__label9xt2 g2__label15xt9 r0__label16xt0 VSS__label22xt75 sg13_hv_nmos
RPG1 pg1 VDD 10k
R0 r0 VSS 10k
C0 r0 VSS 1.59155n

* Wires from the pieces to their nets
Rw0 pg1 pg1__label9xt2 0.5
Rw1 g2 g2__label15xn1 0.25
Rw2 g2__label15xn1 g2__label15xt9 0.25
Rw3 r0 r0__label16xt0 0.5
Rw4 VSS VSS__label22xt75 0.5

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
