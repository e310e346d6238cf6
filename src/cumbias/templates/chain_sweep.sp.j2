{%- import "blocks.j2" as blocks %}
.subckt chain VDD VSS n1 IOUT_AMP IOUT_DIST
{{ blocks.output_stage(v) }}

* NTC loop at the design's R0, for the cascode bias alone
{{ blocks.ntc_branch(v, "spare") }}
VSPARE spare VSS {{ "%.4f" % operating_point.n1 }}

{{ blocks.cascode_bias(v) }}
.ends chain

VDD vdd 0 3.3
IIN vdd n1 {{ "%.2f" % current_ua }}u
VAMP amp 0 1.0
VDIST dist 0 1.0
XC vdd 0 n1 amp dist chain
.nodeset v(xc.pg1)={{ operating_point.pg1 }} v(xc.g2)={{ operating_point.g2 }} v(xc.r0)={{ operating_point.r0 }}

.control
set num_threads=1
set width=200
set nobreak
dc temp {{ window[0] }} {{ window[1] }} {{ step }}
let gain = i(vdist) / {{ "%.2f" % current_ua }}e-6
echo begin sweep0
print gain
echo end sweep0
option temp=27
op
let gain = i(vdist) / {{ "%.2f" % current_ua }}e-6
echo begin nominal0
print gain
echo end nominal0
.endc
