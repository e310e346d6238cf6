* Two PMOS of unequal width and height, the wider last, an NMOS row and a two-stripe rppd chain
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
XPB IOUT_DIST gb VDD VDD sg13_hv_pmos w=15.00u l=2.00u ng=3
XPA IOUT_AMP ga VDD VDD sg13_hv_pmos w=16.00u l=2.00u ng=4
XN1 ga gb VSS VSS sg13_hv_nmos w=8.00u l=6.78u ng=2
XR_1 ga r1 VSS rppd w=1.00u l=5.00u
XR_2 r1 VSS VSS rppd w=1.00u l=5.00u
.ends
