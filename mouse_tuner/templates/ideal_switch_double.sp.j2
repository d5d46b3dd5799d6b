{% extends "ideal_switch.sp.j2" %}
{% block title %}Ideal doubly balanced mixer, 915 MHz RF and 913 MHz LO to a 2 MHz IF{% endblock %}
{% block switches %}
* QUAD
* The RF pair is an ideal transconductor, written into the switches as its branch currents
* i0 + gm*v(rf)/2 and i0 - gm*v(rf)/2. Each switch is a behavioural current source passing
* its branch current times (1 + v(lo))/2 or (1 - v(lo))/2, so a branch keeps its whole
* current through the LO edge.
B3 if_n 0 I = (i0 + gm*v(rf)/2) * (1 + v(lo))/2
B4 if_p 0 I = (i0 + gm*v(rf)/2) * (1 - v(lo))/2
B5 if_n 0 I = (i0 - gm*v(rf)/2) * (1 - v(lo))/2
B6 if_p 0 I = (i0 - gm*v(rf)/2) * (1 + v(lo))/2
{% endblock %}
