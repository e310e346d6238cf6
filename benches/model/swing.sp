* swing: open-loop output limits of the extracted cumbias_amp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_amp.spice
.include cumbias_ref_state.spice
.param vdd=3.3
.temp 27

* Run by hand beside the extracted netlist, build/signoff/cumbias/netlists/cumbias_amp.spice,
* copied to ../cells: the node sets name the reference's nodes as Magic flattens them.
.options reltol=1e-4 rshunt=1e12

* Sources
VDD vdd 0 {vdd}
VINN inn 0 {vdd/2}
VINP inp 0 {vdd/2}
VIREF iref 0 1.0

* Cell, open loop
XAMP vdd 0 inp inn out iref cumbias_amp

* Load
CL out 0 5p
RL out 0 50k

* Node sets
.nodeset v(xamp.xref_pg1)={pg1_run} v(xamp.xref_g2)={g2_run} v(xamp.xref_r0)={r0_run}
.nodeset v(xamp.xref_pg2)={pg2_run} v(xamp.xref_ng2)={ng2_run} v(xamp.xref_rp)={rp_run}
.nodeset v(xamp.xref_n1)={n1_run} v(xamp.xref_po)={po_run}

.control
set num_threads=1

* Drive the input 200 mV each way
dc vinp 1.45 1.85 0.01

* Figures
let last = length(v(out)) - 1
let out_low_v = v(out)[0]
let out_high_v = v(out)[last]
print out_low_v out_high_v
.endc
.end
