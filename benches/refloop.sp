* refloop: loop gain of the reference's NTC loop, broken at MN12's gate

* Models, cell and running voltages, filled in by refloop.py
.include @header@
.include @netlist@
.include @state@

.options reltol=1e-4

* Sources
VDD vdd 0 {vdd}
VAMP amp 0 1.0
VDIST dist 0 1.0

* Cell, with g2 and MN12's gate brought out as its last two ports
XREF vdd 0 amp dist drive gate cumbias_ref

* Loop-gain probe, MN12's gate at gate and the rest of g2 at drive
VPROBE gate drive dc 0 ac 1
IPROBE 0 drive dc 0 ac 0

* Node sets. g2 is a port here, so its running voltage goes on both of the probe's nets.
.nodeset v(xref.pg1)={pg1_run} v(drive)={g2_run} v(gate)={g2_run} v(xref.r0)={r0_run}
.nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run}
.nodeset v(xref.n1)={n1_run} v(xref.po)={po_run}

.control
set num_threads=1

* Inject voltage
ac dec 100 1 10g
let tv = -v(drive) / v(gate)
set voltage_plot = $curplot

* Inject current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 10g
let ti = (1 + i(vprobe)) / (-i(vprobe))

* Combine both injections
let tv = {$voltage_plot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)

* Write the loop gain
set wr_singlescale
set wr_vecnames
wrdata refloop_gain.txt loop_gain
.endc
.end
