{% extends "ideal_switch.sp.j2" %}
{% block title %}Ideal single-balanced mixer, 915 MHz RF and 913 MHz LO to a 2 MHz IF{% endblock %}
{% block switches %}
* SWITCH PAIR
* The RF device is an ideal transconductor, written into the switches as its current
* i0 + gm*v(rf). Each switch is a behavioural current source passing that current times
* (1 - v(lo))/2 or (1 + v(lo))/2, so the current is kept whole through the LO edge.
B1 if_p 0 I = (i0 + gm*v(rf)) * (1 - v(lo))/2
B2 if_n 0 I = (i0 + gm*v(rf)) * (1 + v(lo))/2
{% endblock %}
