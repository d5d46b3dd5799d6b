{% macro fet(name, pins, model, size) %}
{{ name }} {{ pins }} sky130_fd_pr__{{ model }} w={{ size.w }} l={{ size.l }} nf={{ size.nf }} ad={{ size.ad }} as={{ size.ad }} pd={{ size.pd }} ps={{ size.pd }}
{% endmacro %}
* Constant-gm bias reference
.subckt {{ name }} {{ ports }}

* CORE
{{ fet("XMN1", "nbias nbias VSS VSS", "nfet_01v8_lvt", mn1) | trim }}
* MN2 is {{ k }} units of MN1 in one device
{{ fet("XMN2", "pbias nbias tail VSS", "nfet_01v8_lvt", mn2) | trim }}
XRREF tail VSS VSS sky130_fd_pr__res_high_po w={{ rref.w }} l={{ rref.l }}
{{ fet("XMP1", "nbias pbias VDD VDD", "pfet_01v8_lvt", mp) | trim }}
{{ fet("XMP2", "pbias pbias VDD VDD", "pfet_01v8_lvt", mp) | trim }}

* BIAS LINE CAPACITORS
* They hold pbias on VDD and nbias on VSS while the supply ramps, so that the core stays in its
* zero-current state until MSU pulls pbias down.
* Each is {{ cap.count }} x {{ cap.count }} units of {{ cap.side }} um a side.
{% for index in range(1, cap.units + 1) %}
XCP_{{ index }} pbias VDD sky130_fd_pr__cap_mim_m3_1 w={{ cap.side }} l={{ cap.side }}
{% endfor %}
{% for index in range(1, cap.units + 1) %}
XCN_{{ index }} nbias VSS sky130_fd_pr__cap_mim_m3_1 w={{ cap.side }} l={{ cap.side }}
{% endfor %}

* START-UP
{{ fet("XMSU", "pbias " ~ startup_gate ~ " VSS VSS", "nfet_01v8_lvt", startup.msu) | trim }}
{{ fet("XMSP", "startup nbias VDD VDD", "pfet_01v8_lvt", startup.pullup) | trim }}
{{ fet("XMSD", "startup nbias VSS VSS", "nfet_01v8_lvt", startup.pulldown) | trim }}
.ends {{ name }}
