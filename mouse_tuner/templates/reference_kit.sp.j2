res_high_po of the bias reference at {{ corner }}
{{ models }}

* TEST RESISTORS
{% for length in lengths %}
V{{ loop.index0 }} head{{ loop.index0 }} 0 {{ volts }}
X{{ loop.index0 }} head{{ loop.index0 }} 0 0 sky130_fd_pr__res_high_po w={{ width }} l={{ length }}
{% endfor %}

.control
op
{% for length in lengths %}
let rref_{{ loop.index0 }}_a = -i(V{{ loop.index0 }})
echo "rref_{{ loop.index0 }}_a = $&rref_{{ loop.index0 }}_a"
{% endfor %}
.endc
.end
