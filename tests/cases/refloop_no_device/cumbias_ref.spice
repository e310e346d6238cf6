* Two-pole stand-in for cumbias_ref's NTC loop whose feedback device is a bare transconductor, not an sg13_hv_nmos

.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST

* Output loads
RAMP IOUT_AMP VSS 100k
RDIST IOUT_DIST VSS 100k

* Feedback transconductor into r0, 20 dB, pole at 10 kHz
GMN12 pg1 r0 g2 VSS 1m
RGATE g2 VSS 200k
RPG1 pg1 VDD 10k
R0 r0 VSS 10k
C0 r0 VSS 1.59155n

* Threshold device onto g2, 40 dB, pole at 10 MHz
GMN11 g2 VSS r0 VSS 1m
RG2 g2 VSS 200k
CG2 g2 VSS 159.155f
.ends cumbias_ref
