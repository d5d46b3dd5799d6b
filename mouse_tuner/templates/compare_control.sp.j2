{% if kind == "twotone" %}
* The linearize grid starts at the tran's start, so the DFT windows begin on a sample.
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize v(if_p) v(if_n) v(lna_out) v(vss)
let if_out = v(if_p) - v(if_n)
wrdata twotone.txt if_out
let lna_tones = v(lna_out) - v(vss)
wrdata lna_twotone.txt lna_tones
{% elif kind == "switching" %}
{% for case, amplitude in (("full", lo_amplitude), ("low", lo_low_amplitude)) %}
{% if not loop.first %}
alterparam lo_amp={{ amplitude }}
reset
{% endif %}
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize v(if_p) v(if_n) v(lo_gp) v(vss)
let if_out = v(if_p) - v(if_n)
wrdata switching_{{ case }}.txt if_out
let gate = v(lo_gp) - v(vss)
wrdata gate_{{ case }}.txt gate
{% endfor %}
{% elif kind == "cascade" %}
ac lin 1 {{ rf }} {{ rf }}
let h = mag((v(x_p) - v(x_n)) / v(rf_emf))
print h
noise v(x_p, x_n) VRF0 lin 1 {{ rf }} {{ rf }}
setplot noise1
let onoise = onoise_spectrum
print onoise
{% elif kind == "gates" %}
* The RF source is silenced and each gate source driven in turn, so every run sees one source only.
alter @vrf0[acmag]=0
{% for side in ("p", "n") %}
alter @ig{{ side }}[acmag]=1
ac lin 1 {{ gate }} {{ gate }}
let z{{ side }} = v(g_{{ side }}) - v(vss)
let z{{ side }}_re = real(z{{ side }})
let z{{ side }}_im = imag(z{{ side }})
print z{{ side }}_re z{{ side }}_im
alter @ig{{ side }}[acmag]=0
{% endfor %}
{% elif kind in ("stages", "bias") %}
op
{% for name, expression in printed %}
let {{ name }} = {{ expression }}
echo "{{ name }} = $&{{ name }}"
{% endfor %}
{% if kind == "stages" %}
* The 1 us window holds whole periods of every tone, the LO and both IFs.
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize {{ raw | join(" ") }}
{% for name, expression in vectors %}
let stage_{{ name }} = {{ expression }}
{% endfor %}
wrdata stages.txt {% for name, expression in vectors %}stage_{{ name }}{{ " " if not loop.last }}{% endfor %}

{% endif %}
{% endif %}
