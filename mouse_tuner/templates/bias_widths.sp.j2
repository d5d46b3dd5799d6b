Finger widths of the bias network against those of the tables at {{ corner }}
{{ models }}

* DEVICES
{% for device in devices %}
VG{{ loop.index0 }} g{{ loop.index0 }} 0 {{ device.gate }}
VD{{ loop.index0 }} d{{ loop.index0 }} 0 {{ device.drain }}
VS{{ loop.index0 }} s{{ loop.index0 }} 0 {{ device.source }}
X{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} s{{ loop.index0 }} s{{ loop.index0 }} sky130_fd_pr__{{ device.model }} w={{ device.fet.w }} l={{ device.fet.l }} nf={{ device.fet.nf }} ad={{ device.fet.ad }} as={{ device.fet.ad }} pd={{ device.fet.pd }} ps={{ device.fet.pd }}
{% endfor %}

.control
op
{% for device in devices %}
let width_{{ loop.index0 }}_a = abs(i(VD{{ loop.index0 }}))
echo "width_{{ loop.index0 }}_a = $&width_{{ loop.index0 }}_a"
{% endfor %}
.endc
.end
