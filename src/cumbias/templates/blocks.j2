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

{%- macro ntc_branch(v, out, length=none) %}
* NTC branch, threshold-referenced self-bias
{{- mos("XMP1", "pg1", "pg1", "VDD", "VDD", "pmos", v.devices.ntc_mirror) }}
{{- mos("XMP2", "m2", "pg1", "VDD", "VDD", "pmos", v.devices.ntc_mirror) }}
{{- mos("XMP2C", "g2", "pc", "m2", "VDD", "pmos", v.devices.ntc_mirror) }}
{{- mos("XMP3", "m3", "pg1", "VDD", "VDD", "pmos", v.devices.ntc_copy) }}
{{- mos("XMP3C", out, "pc", "m3", "VDD", "pmos", v.devices.ntc_copy) }}
{{- mos("XMN12", "pg1", "g2", "r0", "VSS", "nmos", v.ntc.feedback) }}
{{- mos("XMN11", "g2", "r0", "VSS", "VSS", "nmos", v.ntc.wide) }}
{{- chain("XR0", "r0", v.ntc.r0, length) }}
XCC g2 VSS cap_cmim w={{ "%.2f" % v.ntc.compensation.w }}u l={{ "%.2f" % v.ntc.compensation.l }}u

* Start-up of the NTC loop: injector, holder and a copy of the loop's current on nc
{{- mos("XMN10", "pg1", "sg1", "VSS", "VSS", "nmos", v.startup.injector) }}
{{- mos("XMP6", "sg1", "VSS", "VDD", "VDD", "pmos", v.startup.holder) }}
{{- mos("XMN7", "sg1", "nc", "VSS", "VSS", "nmos", v.startup.ntc_sense) }}
{%- endmacro %}

{%- macro ptc_branch(v, out, length=none) %}
* PTC branch, beta multiplier
{{- mos("XMP22", "pg2", "pg2", "VDD", "VDD", "pmos", v.devices.ptc_mirror) }}
{{- mos("XMP21", "m21", "pg2", "VDD", "VDD", "pmos", v.devices.ptc_mirror) }}
{{- mos("XMP21C", "ng2", "pc", "m21", "VDD", "pmos", v.devices.ptc_mirror) }}
{{- mos("XMP23", "m23", "pg2", "VDD", "VDD", "pmos", v.devices.ptc_mirror) }}
{{- mos("XMP23C", out, "pc", "m23", "VDD", "pmos", v.devices.ptc_mirror) }}
{{- mos("XMN21", "ng2", "ng2", "VSS", "VSS", "nmos", v.devices.ptc_diode) }}
{{- mos("XMN22", "m22", "ng2", "rp", "VSS", "nmos", v.devices.ptc_wide) }}
{{- mos("XMN22C", "pg2", "nc", "m22", "VSS", "nmos", v.ptc.cascode) }}
{{- chain("XRP", "rp", v.ptc.rp, length) }}

* Start-up of the PTC loop: injector, holder and a copy of the loop's current on ng2
{{- mos("XMN13", "pg2", "sg2", "VSS", "VSS", "nmos", v.startup.injector) }}
{{- mos("XMP8", "sg2", "VSS", "VDD", "VDD", "pmos", v.startup.holder) }}
{{- mos("XMN9", "sg2", "ng2", "VSS", "VSS", "nmos", v.startup.ptc_sense) }}
{%- endmacro %}

{%- macro cascode_bias(v) %}
* Cascode bias from a copy of the NTC current
{{- mos("XMPBN", "nc", "pg1", "VDD", "VDD", "pmos", v.devices.bias_source) }}
{{- mos("XMNBN", "nc", "nc", "VSS", "VSS", "nmos", v.cascode_bias.nmos) }}
{{- mos("XMNBP", "pc", "nc", "VSS", "VSS", "nmos", v.cascode_bias.nmos) }}
{{- mos("XMPBP", "pc", "pc", "VDD", "VDD", "pmos", v.cascode_bias.pmos) }}
{%- endmacro %}

{%- macro output_stage(v) %}
* Sum at N1 and cascoded PMOS outputs
{{- mos("XMN3", "n1", "n1", "VSS", "VSS", "nmos", v.devices.sum) }}
{{- mos("XMN4", "m4", "n1", "VSS", "VSS", "nmos", v.devices.sum) }}
{{- mos("XMN4C", "po", "nc", "m4", "VSS", "nmos", v.output.cascode) }}
{{- mos("XMP4", "po", "po", "VDD", "VDD", "pmos", v.devices.source) }}
{{- mos("XMP5", "m5", "po", "VDD", "VDD", "pmos", v.devices.source) }}
{{- mos("XMP5C", "IOUT_AMP", "pc", "m5", "VDD", "pmos", v.devices.source) }}
{{- mos("XMP10", "m10", "po", "VDD", "VDD", "pmos", v.devices.source) }}
{{- mos("XMP10C", "IOUT_DIST", "pc", "m10", "VDD", "pmos", v.devices.source) }}
{%- endmacro %}
