{%- import "blocks.j2" as blocks %}
{%- set segment = "{segment}" if lengths else none %}
{%- if lengths %}
.param segment={{ lengths[0] }}u
{%- endif %}
.subckt branch VDD VSS OUT
{%- if branch == "ntc" %}
{{ blocks.ntc_branch(v, "OUT", segment) }}
{%- else %}
{{ blocks.ptc_branch(v, "OUT", segment) }}

* NTC loop at the design's R0, for the cascode bias alone
{{ blocks.ntc_branch(v, "spare") }}
VSPARE spare VSS {{ "%.4f" % operating_point.n1 }}
{%- endif %}

{{ blocks.cascode_bias(v) }}
.ends branch

VDD vdd 0 3.3
VOUT out 0 {{ "%.4f" % operating_point.n1 }}
XB vdd 0 out branch
.nodeset v(xb.pg1)={{ operating_point.pg1 }} v(xb.g2)={{ operating_point.g2 }} v(xb.r0)={{ operating_point.r0 }}
{%- if branch == "ptc" %}
.nodeset v(xb.pg2)={{ operating_point.pg2 }} v(xb.ng2)={{ operating_point.ng2 }} v(xb.rp)={{ operating_point.rp }}
{%- endif %}

.control
set num_threads=1
set width=200
set nobreak
{%- for length in lengths or [none] %}
{%- if length %}
alterparam segment={{ length }}u
reset
{%- endif %}
dc temp {{ window[0] }} {{ window[1] }} {{ step }}
echo begin sweep{{ loop.index0 }}
print i(vout)
echo end sweep{{ loop.index0 }}
option temp=27
op
echo begin nominal{{ loop.index0 }}
print i(vout)
echo end nominal{{ loop.index0 }}
{%- endfor %}
.endc
