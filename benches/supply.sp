* supply: supply current of the follower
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
VDD vdd 0 {vdd}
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

* Current out of VDD, load and IREF included
op
let idd_ua = -i(vdd) * 1e6

* Refuse a current below the load's, since only VDD can feed the load, and a cell that is off VDD
* would read near zero and meet the max row.
let load_ua = @rl[i] * 1e6
if idd_ua < load_ua
  echo Error: supply current $&idd_ua uA is below the load current $&load_ua uA
else
  print idd_ua
end
.endc
.end
