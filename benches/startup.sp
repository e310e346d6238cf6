* startup: one run of cumbias_ref, from a supply ramp, a held-off loop or its operating point
.include @header@
.include @netlist@
.include @state@

* Integrate with Gear at a truncation tolerance of 1 instead of 7. With the default of 7, Gear
* stopped on a timestep of 6e-18 s as a loop started in 8 of 100 runs on one netlist with wire
* resistance, and with 1 in none of 500 runs on five extractions of the same layout.
* Solve with the sparse solver of ngspice, not KLU. KLU stopped on a time step too small in 1 of
* 398 runs on five extractions with wire resistance, and the sparse solver in none.
.options reltol=1e-4 method=gear trtol=1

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
