Bias reference operating point at {{ corner }}
{{ models }}
{{ subcircuit }}
* SUPPLY
VDD vdd 0 {{ vdd }}
XREF vdd 0 pbias nbias {{ name }}

* OUTPUT BRANCH OF {{ branch_units }} PFET UNITS
XBRANCH branch pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{ branch.w }} l={{ branch.l }} nf={{ branch.nf }} ad={{ branch.ad }} as={{ branch.ad }} pd={{ branch.pd }} ps={{ branch.pd }}
VBRANCH branch 0 {{ branch_v }}

.control
op
let core_a = @r.xref.xrref.rbody[i]
let mn1_a = @m.xref.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let startup_a = abs(@m.xref.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xref.xmsu.msky130_fd_pr__nfet_01v8_lvt[id])
let branch_a = i(VBRANCH)
let supply_a = -i(VDD) - branch_a
let nbias_v = v(nbias)
let pbias_v = v(pbias)
let startup_v = v(xref.startup)
let tail_v = v(xref.tail)
{% for figure in figures %}
echo "{{ figure }} = $&{{ figure }}"
{% endfor %}
.endc
.end
