* Two-pole stand-in split into pieces whose feedback device has its gate on a piece of g2b, a net other than g2

* Feedback device, 1 mS from gate to bulk
.subckt sg13_hv_nmos d g s b
RGATE g b 200k
GCHANNEL d s g b 1m
.ends sg13_hv_nmos

.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST

* Output loads
RAMP IOUT_AMP VSS 100k
RDIST IOUT_DIST VSS 100k

* Feedback device into r0, its gate on g2b
XMN12 pg1__label9xt2 g2b__label15xt9 r0__label16xt0 VSS sg13_hv_nmos
RPG1 pg1 VDD 10k
R0 r0 VSS 10k
C0 r0 VSS 1.59155n

* Wires from the pieces to their nets, g2b tied to g2 through 1 ohm
Rw0 pg1 pg1__label9xt2 0.5
Rw1 g2 g2b 1
Rw2 g2b g2b__label15xt9 0.5
Rw3 r0 r0__label16xt0 0.5

* Threshold device onto g2
GMN11 g2 VSS r0 VSS 1m
RG2 g2 VSS 200k
CG2 g2 VSS 159.155f
.ends cumbias_ref
