* iref: cumbias_ref output current at 1.0 V and 2.3 V, its change with supply, and its box coefficient over 0 to 120 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_ref.spice
.include cumbias_ref_state.spice
.param vdd=3.3

.options reltol=1e-4

VDD vdd 0 {vdd}
VAMP amp 0 1.0
VDIST dist 0 1.0
XREF vdd 0 amp dist cumbias_ref

.nodeset v(xref.pg1)={pg1_run} v(xref.g2)={g2_run} v(xref.r0)={r0_run}
.nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run}
.nodeset v(xref.n1)={n1_run} v(xref.po)={po_run}

.control
set num_threads=1

* current sourced out of IOUT_DIST at the run's temperature, at 1.0 V
op
let iref_ua = i(vdist) * 1e6
print iref_ua

* change with supply from 3.0 V to 3.6 V, in %/V
* Print the magnitude, since a falling current would otherwise meet the lone maximum by its
* sign. ngspice sets VDD back to {vdd} after the sweep.
dc vdd 3.0 3.6 0.3
let line_pct_v = abs(i(vdist)[2] - i(vdist)[0]) / (abs(i(vdist)[1]) * 0.6) * 100
print line_pct_v

* current at 2.3 V
alter vdist dc=2.3
op
let iref_ua = i(vdist) * 1e6
print iref_ua

* box coefficient at 1.0 V over 0 to 120 C
alter vdist dc=1.0
dc temp 0 120 5

* Write the current over temperature for the datasheet
let iout_ua = i(vdist) * 1e6
set wr_singlescale
set wr_vecnames
wrdata iref_temp.data iout_ua

let greatest = vecmax(i(vdist))
let least = vecmin(i(vdist))
set greatest = $&greatest
set least = $&least
option temp=27
op
let tc_ppm = ($greatest - $least) / (abs(i(vdist)) * 120) * 1e6
print tc_ppm
.endc
.end
