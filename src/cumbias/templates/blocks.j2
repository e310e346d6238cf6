{%- macro mos(name, d, g, s, b, kind, dev) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ kind }} w={{ "%.2f" % dev.w }}u l={{ "%.2f" % dev.l }}u ng={{ dev.ng }}
{%- endmacro %}

{%- macro chain(name, top, res, length=none) %}
{%- set node = name[1:]|lower %}
{%- set size = length if length else "%.2fu" % res.l %}
{%- for k in range(res.segments) %}
{{ name }}_{{ k + 1 }} {{ top if k == 0 else node ~ "_" ~ k }} {{ "VSS" if loop.last else node ~ "_" ~ (k + 1) }} VSS rppd w={{ "%.2f" % res.w }}u l={{ size }}
{%- endfor %}
{%- endmacro %}

{%- macro ntc_branch(ntc, startup, out, length=none) %}
* NTC branch, threshold-referenced self-bias
{{- mos("XMP1", "pg1", "pg1", "VDD", "VDD", "pmos", ntc.mirror) }}
{{- mos("XMP2", "g2", "pg1", "VDD", "VDD", "pmos", ntc.mirror) }}
{{- mos("XMP3", out, "pg1", "VDD", "VDD", "pmos", ntc["copy"]) }}
{{- mos("XMN12", "pg1", "g2", "r0", "VSS", "nmos", ntc.feedback) }}
{{- mos("XMN11", "g2", "r0", "VSS", "VSS", "nmos", ntc.wide) }}
{{- chain("XR0", "r0", ntc.r0, length) }}

* Start-up of the NTC loop
{{- mos("XMP6", "su1a", "su1a", "pg1", "VDD", "pmos", startup.pmos) }}
{{- mos("XMP7", "su1b", "su1b", "su1a", "VDD", "pmos", startup.pmos) }}
{{- mos("XMN10", "su1b", "su1b", "g2", "VSS", "nmos", startup.nmos) }}
{%- endmacro %}

{%- macro ptc_branch(ptc, startup, out, length=none) %}
* PTC branch, beta multiplier
{{- mos("XMP21", "ng2", "pg2", "VDD", "VDD", "pmos", ptc.mirror) }}
{{- mos("XMP22", "pg2", "pg2", "VDD", "VDD", "pmos", ptc.mirror) }}
{{- mos("XMP23", out, "pg2", "VDD", "VDD", "pmos", ptc["copy"]) }}
{{- mos("XMN21", "ng2", "ng2", "VSS", "VSS", "nmos", ptc.diode) }}
{{- mos("XMN22", "pg2", "ng2", "rp", "VSS", "nmos", ptc.wide) }}
{{- chain("XRP", "rp", ptc.rp, length) }}

* Start-up of the PTC loop
{{- mos("XMP8", "su2a", "su2a", "pg2", "VDD", "pmos", startup.pmos) }}
{{- mos("XMP9", "su2b", "su2b", "su2a", "VDD", "pmos", startup.pmos) }}
{{- mos("XMN13", "su2b", "su2b", "ng2", "VSS", "nmos", startup.nmos) }}
{%- endmacro %}

{%- macro output_stage(output) %}
* Sum at N1 and PMOS outputs
{{- mos("XMN3", "n1", "n1", "VSS", "VSS", "nmos", output.sink) }}
{{- mos("XMN4", "po", "n1", "VSS", "VSS", "nmos", output.sink) }}
{{- mos("XMP4", "po", "po", "VDD", "VDD", "pmos", output.source) }}
{{- mos("XMP5", "IOUT_AMP", "po", "VDD", "VDD", "pmos", output.source) }}
{{- mos("XMP10", "IOUT_DIST", "po", "VDD", "VDD", "pmos", output.source) }}
{%- endmacro %}
