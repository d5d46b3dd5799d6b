Mismatch pairs, {{ samples }} of each structure, each instance with its own draw
{{ models }}
{% for structure in structures %}
* {{ structure.name | upper }}
{% for index in range(samples) %}
{% for side in ["a", "b"] %}
{% set node = structure.name ~ "_" ~ side ~ index %}
I{{ node }} 0 {{ node }} dc {{ structure.bias }}
{% if structure.fet %}
X{{ node }} {{ node }} {{ node }} 0 0 {{ structure.device }} {{ structure.size }}
{% elif structure.body %}
X{{ node }} {{ node }} 0 0 {{ structure.device }} {{ structure.size }}
{% else %}
X{{ node }} {{ node }} 0 {{ structure.device }} {{ structure.size }}
{% endif %}
{% endfor %}
{% endfor %}

{% endfor %}
.control
op
{% for structure in structures %}
{% for side in ["a", "b"] %}
{% for index in range(samples) %}
let {{ structure.name }}_{{ side }}_{{ index }} = v({{ structure.name }}_{{ side }}{{ index }})
echo "{{ structure.name }}_{{ side }}_{{ index }} = $&{{ structure.name }}_{{ side }}_{{ index }}"
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
