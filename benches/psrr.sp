* psrr: supply rejection of the follower at 1 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_amp.spice
.include cumbias_ref_state.spice
.param vdd=3.3

* Shunt every node with 1 Tohm, as the loop bench does, whose operating point on the
* Verilog-A model gave a loop gain of zero without it.
.options reltol=1e-4 rshunt=1e12

* Sources
VDD vdd 0 dc {vdd} ac 1
VINP inp 0 {vdd/2}
VIREF iref 0 1.0

* Cell
XAMP vdd 0 inp out out iref cumbias_amp

* Load
CL out 0 5p
RL out 0 50k

* Node sets
.nodeset v(xamp.xref.pg1)={pg1_run} v(xamp.xref.g2)={g2_run} v(xamp.xref.r0)={r0_run}
.nodeset v(xamp.xref.pg2)={pg2_run} v(xamp.xref.ng2)={ng2_run} v(xamp.xref.rp)={rp_run}
.nodeset v(xamp.xref.n1)={n1_run} v(xamp.xref.po)={po_run}

.control
set num_threads=1

* Output over supply at 1 kHz
ac lin 1 1k 1k
let psrr_1k_db = -db(v(out) / v(vdd))
print psrr_1k_db
.endc
.end
