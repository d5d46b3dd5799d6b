Bias reference start-up at {{ corner }}, supply ramp of {{ ramp }} s
{{ models }}
{{ subcircuit }}
* SUPPLY
VDD vdd 0 pwl(0 0 {{ ramp }} {{ vdd }})
XREF vdd 0 pbias nbias {{ name }}

.control
save @r.xref.xrref.rbody[i] v(nbias) v(pbias) v(xref.startup)
tran {{ step }} {{ stop }} 0 {{ step }} uic
wrdata {{ output }} @r.xref.xrref.rbody[i]
let points = length(time)
echo "points = $&points"
.endc
.end
