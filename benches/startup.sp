* startup: cumbias_ref after supply ramps and from each loop held off, over its operating point, and its settle time
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_ref.spice
.include cumbias_ref_state.spice
.param vdd=3.3

* Shunt every node with 1 Tohm, since the start-up stacks' inner nodes carry femtoamps and
* otherwise stall Newton at the operating point.
* Integrate with first-order Gear (backward Euler). The trapezoidal rule stopped on a timestep
* of 6e-18 s as a loop started in 5 of 20 runs on the netlist with wire resistance, and
* second-order Gear in 3 of 20, while first order ran all 20.
* Solve with KLU, since the sparse solver of ngspice took three times as long on six extracted
* cells with wire resistance for the same figures.
.options reltol=1e-4 rshunt=1e12 method=gear maxord=1 klu

* reference point
VDD0 vdd0 0 {vdd}
VAMP0 amp0 0 1.0
VDIST0 dist0 0 1.0
XREF0 vdd0 0 amp0 dist0 cumbias_ref

* supply ramps from zero in 1 us and 1 ms
* Each ramp starts at 0 V, so the operating point of the transient holds every node of these
* cells at zero.
VDD1 vdd1 0 pwl(0 0 1u {vdd})
VAMP1 amp1 0 1.0
VDIST1 dist1 0 1.0
XRAMP1 vdd1 0 amp1 dist1 cumbias_ref
VDD2 vdd2 0 pwl(0 0 1m {vdd})
VAMP2 amp2 0 1.0
VDIST2 dist2 0 1.0
XRAMP2 vdd2 0 amp2 dist2 cumbias_ref

* steady supply with the PTC loop, the NTC loop and both held off at the start
VDD3 vdd3 0 {vdd}
VAMP3 amp3 0 1.0
VDIST3 dist3 0 1.0
XOFFP vdd3 0 amp3 dist3 cumbias_ref
VDD4 vdd4 0 {vdd}
VAMP4 amp4 0 1.0
VDIST4 dist4 0 1.0
XOFFN vdd4 0 amp4 dist4 cumbias_ref
VDD5 vdd5 0 {vdd}
VAMP5 amp5 0 1.0
VDIST5 dist5 0 1.0
XOFFB vdd5 0 amp5 dist5 cumbias_ref

.nodeset v(xref0.pg1)={pg1_run} v(xref0.g2)={g2_run} v(xref0.r0)={r0_run} v(xref0.n1)={n1_run} v(xref0.po)={po_run}
.nodeset v(xref0.pg2)={pg2_run} v(xref0.ng2)={ng2_run} v(xref0.rp)={rp_run}
.nodeset v(xref0.su1a)={su1a_run} v(xref0.su1b)={su1b_run} v(xref0.su2a)={su2a_run} v(xref0.su2b)={su2b_run}

* held-off loops, clamped only during the operating point of the transient
.ic v(xoffp.pg2)={vdd} v(xoffp.ng2)=0 v(xoffp.rp)=0
.nodeset v(xoffp.pg1)={pg1_run} v(xoffp.g2)={g2_run} v(xoffp.r0)={r0_run} v(xoffp.n1)={n1_run} v(xoffp.po)={po_run}
.ic v(xoffn.pg1)={vdd} v(xoffn.g2)=0 v(xoffn.r0)=0
.nodeset v(xoffn.pg2)={pg2_run} v(xoffn.ng2)={ng2_run} v(xoffn.rp)={rp_run} v(xoffn.n1)={n1_run} v(xoffn.po)={po_run}
.ic v(xoffb.pg1)={vdd} v(xoffb.g2)=0 v(xoffb.r0)=0 v(xoffb.pg2)={vdd} v(xoffb.ng2)=0 v(xoffb.rp)=0
.nodeset v(xoffb.n1)=0 v(xoffb.po)={vdd}

.control
set num_threads=1

* Run the ramps and the held-off loops in one transient
* The ramps start from the operating point at 0 V instead of from uic, since uic also started
* the reference point and the held-off cells from zero on a full supply, a case that nothing
* reads and that stalled on a timestep of 6e-18 s in runs with wire resistance.
tran 1u 2m 0 5u
let last = length(time) - 1

* reference point, steady from the operating point
let ref_i = i(vdist0)[0]
let ref_r0 = v(xref0.r0)[0]
let ref_rp = v(xref0.rp)[0]
set ref_i = $&ref_i
set ref_r0 = $&ref_r0
set ref_rp = $&ref_rp

* supply ramps, read at 2 ms
let ramp1_i = i(vdist1)[last] / $ref_i
let ramp1_r0 = v(xramp1.r0)[last] / $ref_r0
let ramp1_rp = v(xramp1.rp)[last] / $ref_rp
let ramp2_i = i(vdist2)[last] / $ref_i
let ramp2_r0 = v(xramp2.r0)[last] / $ref_r0
let ramp2_rp = v(xramp2.rp)[last] / $ref_rp
print ramp1_i ramp1_r0 ramp1_rp ramp2_i ramp2_r0 ramp2_rp
set ramps = ( $&ramp1_i $&ramp1_r0 $&ramp1_rp $&ramp2_i $&ramp2_r0 $&ramp2_rp )

* held-off loops, read at the end of their 500 us window
meas tran offp_i_end find i(vdist3) at=500u
meas tran offp_r0_end find v(xoffp.r0) at=500u
meas tran offp_rp_end find v(xoffp.rp) at=500u
meas tran offn_i_end find i(vdist4) at=500u
meas tran offn_r0_end find v(xoffn.r0) at=500u
meas tran offn_rp_end find v(xoffn.rp) at=500u
meas tran offb_i_end find i(vdist5) at=500u
meas tran offb_r0_end find v(xoffb.r0) at=500u
meas tran offb_rp_end find v(xoffb.rp) at=500u
let offp_i = offp_i_end / $ref_i
let offp_r0 = offp_r0_end / $ref_r0
let offp_rp = offp_rp_end / $ref_rp
let offn_i = offn_i_end / $ref_i
let offn_r0 = offn_r0_end / $ref_r0
let offn_rp = offn_rp_end / $ref_rp
let offb_i = offb_i_end / $ref_i
let offb_r0 = offb_r0_end / $ref_r0
let offb_rp = offb_rp_end / $ref_rp
print offp_i offp_r0 offp_rp offn_i offn_r0 offn_rp offb_i offb_r0 offb_rp

* settle time within 1 %, the slowest held-off run
* Take the last time in the window that a run is outside 1 %, so that a run that leaves the band
* again counts from its return, and count a NaN as outside. Print no settle_us when a run ends
* its window outside.
let offp = i(vdist3)
let offn = i(vdist4)
let offb = i(vdist5)
let index = vector(length(time))
let window = time le 500u
let slowest = 0
let unsettled = 0
foreach run offp offn offb
  let error = abs($run / $ref_i - 1)
  let outside = not (error le 0.01)
  let k = vecmax(index * outside * window)
  let end_error = abs({$run}_i - 1)
  if not (end_error le 0.01)
    echo $run is outside 1 % of the reference point at the end of its window
    let unsettled = 1
  else
    if outside[k]
      let settle = time[k] + (time[k + 1] - time[k]) * (error[k] - 0.01) / (error[k] - error[k + 1])
      if settle gt slowest
        let slowest = settle
      end
    end
  end
end
if unsettled eq 0
  let settle_us = slowest * 1e6
  print settle_us
end

* worst ratio, the one farthest from 1
compose ratios values $ramps $&offp_i $&offp_r0 $&offp_rp $&offn_i $&offn_r0 $&offn_rp $&offb_i $&offb_r0 $&offb_rp
let iout_ratio = vecmin(ratios)
if vecmax(ratios) - 1 > 1 - vecmin(ratios)
  let iout_ratio = vecmax(ratios)
end
print iout_ratio
.endc
.end
