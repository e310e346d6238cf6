* loop: loop gain of the follower
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_amp.spice
.include cumbias_ref_state.spice
.param vdd=3.3

* Input's common mode and load capacitance, which a characterisation run may set with --at
.param vin={vdd/2} cload=5p

* Shunt every node with 1 Tohm. Without it the follower's operating point on the Verilog-A
* model gave a loop gain of zero at every frequency.
.options reltol=1e-4 rshunt=1e12

* Sources
VDD vdd 0 {vdd}
VINP inp 0 {vin}
VIREF iref 0 1.0

* Cell
XAMP vdd 0 inp fb out iref cumbias_amp

* Load
CL out 0 {cload}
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

* Inject voltage
* Sweep 40 points a decade. At tt and 27 C on the netlist with wire resistance they put the
* crossing 0.024 % and the margin 0.007 degrees from a sweep of 100 points, in half the time.
ac dec 40 1 1g
let tv = -v(out) / v(fb)
set voltage_plot = $curplot

* Inject current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))

* Combine both injections
let tv = {$voltage_plot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain) * 180 / pi

* Find gain, crossing and phase
meas ac probe_gain_db find loop_gain_db at=10
meas ac probe_unity_hz when loop_gain_db=0
meas ac probe_unity_phase_deg find loop_phase_deg at=probe_unity_hz

* Figures
let dc_gain_db = probe_gain_db
let ugf_mhz = probe_unity_hz / 1e6
let phase_margin_deg = 180 + probe_unity_phase_deg
print dc_gain_db ugf_mhz phase_margin_deg

* Write the loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.data loop_gain_db loop_phase_deg
.endc
.end
