* startup: one run of cumbias_ref, from a supply ramp, a held-off loop or its operating point
.include @header@
.include @netlist@
.include @state@

* Solver options of this attempt
@options@

* Sources
VDD vdd 0 @supply@
VAMP amp 0 1.0
VDIST dist 0 1.0

* Cell
XREF vdd 0 amp dist cumbias_ref

* Clamps and node sets of this run
@holds@

.control
set num_threads=1
@analysis@

* Write the output current and the voltages on R0 and RP
set wr_singlescale
set wr_vecnames
wrdata startup_run.txt i(vdist) v(xref.r0) v(xref.rp)
.endc
.end
