Kit passives of the front end, one structure of each at one corner
{{ models }}
VDDN vddn 0 {vdd}

* RESISTORS
{% for name, width, lengths in resistors %}
{% for length in lengths %}
V{{ name }}{{ loop.index0 }}H {{ name }}{{ loop.index0 }}_head 0 0
V{{ name }}{{ loop.index0 }} {{ name }}{{ loop.index0 }}_end 0 dc 0.1 ac 1
X{{ name }}{{ loop.index0 }} {{ name }}{{ loop.index0 }}_head {{ name }}{{ loop.index0 }}_end 0 sky130_fd_pr__res_high_po w={{ width }} l={{ length }}
{% endfor %}
{% endfor %}

* MIM CAPACITORS
{% for side in mim_sides %}
VMIM{{ loop.index0 }} mim{{ loop.index0 }} 0 dc 0 ac 1
XMIM{{ loop.index0 }} mim{{ loop.index0 }} 0 sky130_fd_pr__cap_mim_m3_1 w={{ side }} l={{ side }}
{% endfor %}

* ESD DIODES OF A PIN AT EACH DC VOLTAGE
{% for volts in voltages %}
{% set step = loop.index0 %}
{% for side in esd_sides %}
VESD{{ step }}_{{ loop.index0 }} esd{{ step }}_{{ loop.index0 }} 0 dc {{ volts }} ac 1
XESDN{{ step }}_{{ loop.index0 }} 0 esd{{ step }}_{{ loop.index0 }} sky130_fd_pr__diode_pw2nd_05v5_esd area={{ side * side }} perim={{ 4 * side }}
XESDP{{ step }}_{{ loop.index0 }} esd{{ step }}_{{ loop.index0 }} vddn sky130_fd_pr__diode_pd2nw_05v5_esd area={{ side * side }} perim={{ 4 * side }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
op
{% for name, _, _ in resistors %}
{% for index in [0, 1] %}
let {{ name }}_{{ index }}_idc = -i(V{{ name }}{{ index }})
echo "{{ name }}_{{ index }}_idc = $&{{ name }}_{{ index }}_idc"
{% endfor %}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for name, _, _ in resistors %}
{% for index in [0, 1] %}
let {{ name }}_{{ index }}_bac = imag(-i(V{{ name }}{{ index }}))
echo "{{ name }}_{{ index }}_bac = $&{{ name }}_{{ index }}_bac"
{% endfor %}
{% endfor %}
{% for side in mim_sides %}
let mim_{{ loop.index0 }}_bac = imag(-i(VMIM{{ loop.index0 }}))
echo "mim_{{ loop.index0 }}_bac = $&mim_{{ loop.index0 }}_bac"
{% endfor %}
{% for volts in voltages %}
{% set step = loop.index0 %}
{% for side in esd_sides %}
let esd_{{ step }}_{{ loop.index0 }}_bac = imag(-i(VESD{{ step }}_{{ loop.index0 }}))
let esd_{{ step }}_{{ loop.index0 }}_gac = real(-i(VESD{{ step }}_{{ loop.index0 }}))
echo "esd_{{ step }}_{{ loop.index0 }}_bac = $&esd_{{ step }}_{{ loop.index0 }}_bac"
echo "esd_{{ step }}_{{ loop.index0 }}_gac = $&esd_{{ step }}_{{ loop.index0 }}_gac"
{% endfor %}
{% endfor %}
.endc
.end
