* MOS rows alone, the PMOS row narrower than the NMOS row
.subckt cumbias_ref VDD VSS IOUT_AMP IOUT_DIST
XPA IOUT_AMP ga VDD VDD sg13_hv_pmos w=4.00u l=2.00u ng=1
XPB IOUT_DIST gb VDD VDD sg13_hv_pmos w=4.00u l=2.00u ng=1
XN1 ga gb VSS VSS sg13_hv_nmos w=8.00u l=6.78u ng=2
.ends
