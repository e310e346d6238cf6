* dist: copy error and output resistance of cumbias_dist fed by cumbias_ref
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/cumbias_ref.spice
.include ../cells/cumbias_dist.spice
.include cumbias_ref_state.spice
.param vdd=3.3

.options reltol=1e-4

* Sources
VDD vdd 0 {vdd}
VAMP amp 0 1.0
VOUT out 0 1.0

* Cells, input current through VIN
XREF vdd 0 amp dist cumbias_ref
VIN dist iin 0
XDIST vdd 0 iin out1 out2 out3 out4 cumbias_dist

* Output ammeters
VOUT1 out out1 0
VOUT2 out out2 0
VOUT3 out out3 0
VOUT4 out out4 0

* Node sets
.nodeset v(xref.pg1)={pg1_run} v(xref.g2)={g2_run} v(xref.r0)={r0_run}
.nodeset v(xref.pg2)={pg2_run} v(xref.ng2)={ng2_run} v(xref.rp)={rp_run}
.nodeset v(xref.n1)={n1_run} v(xref.po)={po_run}

.control
set num_threads=1

* Sweep the outputs together
dc vout 1.0 3.0 0.5

* Measure the input current
meas dc input_low find i(vin) at=1.0
meas dc input_high find i(vin) at=3.0

* Measure each output's current
* Take the shunt's V / 1 Tohm off each output's current, because it adds 1.5 pA from 1.5 V to
* 3.0 V and would read as a resistance on an output that sinks nothing.
foreach k 1 2 3 4
  let sink = i(vout$k) - v(out) / 1e12
  meas dc low$k find sink at=1.0
  meas dc middle$k find sink at=1.5
  meas dc high$k find sink at=3.0
end

* Stop where a measure found nothing
* Count only measures that hold a number, since a missing vector makes the test false and NaN
* differs from itself.
let found = 0
foreach name input_low input_high low1 middle1 high1 low2 middle2 high2 low3 middle3 high3 low4 middle4 high4
  if length($name) eq 1 and $name eq $name
    let found = found + 1
  end
end
if found ne 14
  echo Error: a measure of the dist bench found no number
  quit 1
end

* Stop where IIN sinks no current
if not (input_low gt 0 and input_high gt 0)
  echo Error: no current flows into IIN
  quit 1
end

* Stop where an output's current does not rise
* Count a rise under 1 pA, the default abstol, as none, since ngspice resolves no finer current.
foreach k 1 2 3 4
  if not (high$k - middle$k gt 1e-12)
    echo Error: the current into OUT$k does not rise from 1.5 V to 3.0 V
    quit 1
  end
end

* Compute copy errors in % and resistances in Mohm
foreach k 1 2 3 4
  let copy_low$k = abs(low$k / input_low - 1) * 100
  let copy_high$k = abs(high$k / input_high - 1) * 100
  let rout$k = (3.0 - 1.5) / (high$k - middle$k) / 1e6
end

* Pick the worst copy error and the least resistance
let copy_error_pct = copy_low1
let rout_mohm = rout1
foreach k 1 2 3 4
  if copy_low$k gt copy_error_pct
    let copy_error_pct = copy_low$k
  end
  if copy_high$k gt copy_error_pct
    let copy_error_pct = copy_high$k
  end
  if rout$k lt rout_mohm
    let rout_mohm = rout$k
  end
end

* Figures
print copy_error_pct rout_mohm
.endc
.end
