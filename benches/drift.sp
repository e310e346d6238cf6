* drift: dc loop gain of the follower over 0 to 120 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_amp.spice
.include cumbias_ref_state.spice
.param vdd=3.3

* Shunt every node with 1 Tohm, as the loop bench does, whose operating point on the
* Verilog-A model gave a loop gain of zero without it.
* Solve with KLU, since the sparse solver of ngspice took four times as long on the netlist
* with wire resistance for the same figures.
.options reltol=1e-4 rshunt=1e12 klu

* Sources
VDD vdd 0 {vdd}
VINP inp 0 {vdd/2}
VIREF iref 0 1.0

* Cell
XAMP vdd 0 inp fb out iref cumbias_amp

* Load
CL out 0 5p
RL out 0 50k

* Loop-gain probe, INN side at fb
VPROBE fb out dc 0 ac 1
IPROBE 0 out dc 0 ac 0

* Node sets
.nodeset v(xamp.xref.pg1)={pg1_run} v(xamp.xref.g2)={g2_run} v(xamp.xref.r0)={r0_run}
.nodeset v(xamp.xref.pg2)={pg2_run} v(xamp.xref.ng2)={ng2_run} v(xamp.xref.rp)={rp_run}
.nodeset v(xamp.xref.n1)={n1_run} v(xamp.xref.po)={po_run}

.control
set num_threads=1

* Loop gain at 10 Hz, 0 to 120 C
set gains = ( )
foreach celsius 0 10 20 30 40 50 60 70 80 90 100 110 120
  option temp=$celsius

  * Inject voltage
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac lin 1 10 10
  let tv = -v(out) / v(fb)
  set voltage_plot = $curplot

  * Inject current
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac lin 1 10 10
  let ti = (1 + i(vprobe)) / (-i(vprobe))

  * Combine both injections
  let tv = {$voltage_plot}.tv
  let loop_gain_db = db((tv * ti - 1) / (tv + ti + 2))

  * Keep each gain in parentheses, because compose reads a bare negative value as a subtraction
  * from the one before it.
  set gains = ( $gains ( $&loop_gain_db ) )
end

* Table of gain against temperature
setplot const
compose temperature values 0 10 20 30 40 50 60 70 80 90 100 110 120
compose loop_gain_db values $gains
print temperature loop_gain_db

* Figure
let gain_change_db = vecmax(loop_gain_db) - vecmin(loop_gain_db)
print gain_change_db
.endc
.end
