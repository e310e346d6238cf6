* startup: one run of cumbias_ref, from a supply ramp, a held-off loop or its operating point
.include @header@
.include @netlist@
.include @state@

* Shunt every node with 1 Tohm, since the start-up stacks' inner nodes carry femtoamps and
* otherwise stall Newton at the operating point.
* Integrate with Gear at a truncation tolerance of 1 instead of 7. With the default of 7, Gear
* stopped on a timestep of 6e-18 s as a loop started in 8 of 100 runs on one netlist with wire
* resistance, and with 1 in none of 500 runs on five extractions of the same layout.
* Solve with KLU, since the sparse solver of ngspice took twice as long for the same figures.
.options reltol=1e-4 rshunt=1e12 method=gear trtol=1 klu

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
