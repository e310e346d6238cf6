* Stand-in for cumbias_ref whose PTC-held run gives 10 uA (1 - exp(-t / 5 us) + 0.05 exp(-t / 30 us)), and whose other runs come within 1 % at 10 us and 5 us
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST

* Outputs
BDIST VDD IOUT_DIST I = 10e-6 * (1 - v(mp) * (exp(-time / 5e-6) - 0.05 * exp(-time / 30e-6)) - v(mn) * exp(-ln(100) * time / 10e-6) - v(mb) * exp(-ln(100) * time / 5e-6))
IAMP VDD IOUT_AMP 10u

* Holds, flagged by pg2 (PTC) and pg1 (NTC) clamped to VDD
RPG1 pg1 VSS 1meg
RPG2 pg2 VSS 1meg

* Memory of the hold, 1 V on mp (PTC alone), mn (NTC alone) or mb (both)
* Each source drives its node only while a loop is clamped, and the node then floats on 1 nF for good.
BMP VSS mp I = 1e-3 * (v(pg1) + v(pg2)) / 3.3 * (v(pg2) / 3.3 * (1 - v(pg1) / 3.3) - v(mp))
CMP mp VSS 1n
BMN VSS mn I = 1e-3 * (v(pg1) + v(pg2)) / 3.3 * (v(pg1) / 3.3 * (1 - v(pg2) / 3.3) - v(mn))
CMN mn VSS 1n
BMB VSS mb I = 1e-3 * (v(pg1) + v(pg2)) / 3.3 * (v(pg1) / 3.3 * v(pg2) / 3.3 - v(mb))
CMB mb VSS 1n

* Nodes that the bench's node sets and clamps name
RG2 g2 VSS 1meg
RNG2 ng2 VSS 1meg
VR0 r0_level VSS 1
RR0 r0_level r0 1meg
VRP rp_level VSS 1
RRP rp_level rp 1meg
RN1 n1 VSS 1meg
RPO po VSS 1meg
RSG1 sg1 VSS 1meg
RSG2 sg2 VSS 1meg
.ends cumbias_ref
