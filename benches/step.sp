* step: slew rate of the follower
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_amp.spice
.include cumbias_ref_state.spice
.param vdd=3.3

* Shunt every node with 1 Tohm, as the loop bench does, whose operating point on the
* Verilog-A model gave a loop gain of zero without it.
* Solve with KLU, since the sparse solver of ngspice took three times as long on the netlist
* with wire resistance for the same figures.
.options reltol=1e-4 rshunt=1e12 klu

* Sources
VDD vdd 0 {vdd}
VIREF iref 0 1.0

* Step the input from 1.15 V to 2.15 V at 0.1 us and back at 1.1 us, 1 ns edges
* A follower with a unity crossing above 15 MHz slews 1 V and settles well inside 1 us.
VINP inp 0 pwl(0 1.15 0.1u 1.15 0.101u 2.15 1.1u 2.15 1.101u 1.15)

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

* Print no initial transient solution
option noinit

* Cap the time step at 5 ns, a tenth of the 60 ns that 10 V/us takes from 20 to 80 percent
tran 1n 2.1u 0 5n

* Write the step response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step_response.data v(inp) v(out)

* Find the rising edge's 20 and 80 percent levels
meas tran rise_low_s when v(out)=1.35 rise=1
meas tran rise_high_s when v(out)=1.95 rise=1

* Find the falling edge's 80 and 20 percent levels
* Start at 1.1 us, where the input falls, so that ringing after the rising edge is not taken for the fall.
meas tran fall_high_s when v(out)=1.95 fall=1 td=1.1u
meas tran fall_low_s when v(out)=1.35 fall=1 td=1.1u

* Slower edge
let rise_vus = 0.6 / (rise_high_s - rise_low_s) / 1e6
let fall_vus = 0.6 / (fall_low_s - fall_high_s) / 1e6
let slew_vus = rise_vus
if fall_vus < rise_vus
  let slew_vus = fall_vus
end
print slew_vus
.endc
.end
