* Current step into g2 of cumbias_ref

* Cell under test, copied beside this deck
.include cumbias_ref.spice

* Running voltages, models and conditions
.include cumbias_ref_state.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=3.3

.options reltol=1e-4

* Time base in steps. Limit the step to 20 ps, which puts 220 points before the fastest peak of
* the tests, 4.4 ns after the step with CC ten times smaller. 5 ps read the same overshoot there.
.param time_step=20p
.csparam time_step={time_step} step_time={50 * time_step} late_time={3750 * time_step} stop_time={5000 * time_step}

* Sources
VDD vdd 0 {vdd}
VAMP amp 0 1.0
VDIST dist 0 1.0

* Cell
XREF vdd 0 amp dist cumbias_ref

* Keep the step at 100 nA, 1 % of the loop's 10 uA, so that MN11 and MN12 stay at their bias and
* the overshoot reads the small-signal loop. Steps of 20 nA and 400 nA read 2.45 % and 2.60 %
* against 2.47 % on the committed cell.
ISTEP 0 xref.g2 pwl(0 0 {50 * time_step} 0 {51 * time_step} 100n)

* Node sets
.nodeset v(xref.pg1)={pg1_run} v(xref.g2)={g2_run} v(xref.r0)={r0_run}
.nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run}
.nodeset v(xref.n1)={n1_run} v(xref.po)={po_run}

.control
set num_threads=1

* Run with the step limit fixed
tran $&time_step $&stop_time 0 $&time_step

* Read r0, whose voltage follows R0's current
meas tran r0_start find v(xref.r0) at=$&step_time
meas tran r0_peak max v(xref.r0) from=$&step_time
meas tran r0_late find v(xref.r0) at=$&late_time
let r0 = v(xref.r0)
let r0_final = r0[length(r0) - 1]
print r0_start r0_peak r0_late r0_final
.endc
.end
