{%- import "blocks.j2" as blocks %}
.subckt branch VDD VSS OUT
{%- if branch == "ntc" %}
{{ blocks.ntc_branch(ntc, startup, "OUT") }}
{%- else %}
{{ blocks.ptc_branch(ptc, startup, "OUT") }}
{%- endif %}
.ends branch

VDD vdd 0 3.3
VOUT out 0 {{ "%.4f" % operating_point.n1 }}
XB vdd 0 out branch
{%- if branch == "ntc" %}
.nodeset v(xb.pg1)={{ operating_point.pg1 }} v(xb.g2)={{ operating_point.g2 }} v(xb.r0)={{ operating_point.r0 }}
{%- else %}
.nodeset v(xb.pg2)={{ operating_point.pg2 }} v(xb.ng2)={{ operating_point.ng2 }} v(xb.rp)={{ operating_point.rp }}
{%- endif %}

.control
set num_threads=1
set width=200
set nobreak
dc temp 0 120 5
echo begin sweep
print i(vout)
echo end sweep
option temp=27
op
echo begin nominal
print i(vout)
echo end nominal
.endc
