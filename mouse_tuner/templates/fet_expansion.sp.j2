Drain current and intrinsic charges of one device around its operating point
{{ models }}
VS s 0 {{ vsb }}
VG g s {{ vgs }}
VD d s {{ vds }}
X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={{ width }} l={{ length }} nf={{ fingers }} ad={{ diffusion_area }} as={{ diffusion_area }} pd={{ diffusion_perimeter }} ps={{ diffusion_perimeter }}

.control
set num_threads=1
set wr_singlescale
option numdgt=15
{% for name in quantities %}
save @m.x1.msky130_fd_pr__nfet_01v8_lvt[{{ name }}]
{% endfor %}
{% for drain in drains %}
alter VD dc = {{ drain }}
dc VG {{ gates[0] }} {{ gates[1] }} {{ gates[2] }} VS {{ sources[0] }} {{ sources[1] }} {{ sources[2] }}
wrdata {{ output.format(index=loop.index0) }}{% for name in quantities %} @m.x1.msky130_fd_pr__nfet_01v8_lvt[{{ name }}]{% endfor %}

let points = length(@m.x1.msky130_fd_pr__nfet_01v8_lvt[id])
print points
{% endfor %}
.endc
.end
