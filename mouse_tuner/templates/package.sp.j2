{% macro pin(name, land, die, side, package) %}
* PACKAGE OF {{ name }}
CLEAD_{{ name }} {{ land }} 0 {{ package.lead_pf }}p
LBOND_{{ name }} {{ land }} bond_{{ die }} {{ package.bond_nh }}n
RBOND_{{ name }} bond_{{ die }} {{ die }} {{ package.bond_ohm }}
CPAD_{{ name }} {{ die }} vss {{ package.pad_pf }}p
XDN_{{ name }} vss {{ die }} sky130_fd_pr__diode_pw2nd_05v5_esd area={{ side.area }} perim={{ side.perim }}
XDP_{{ name }} {{ die }} vdd sky130_fd_pr__diode_pd2nw_05v5_esd area={{ side.area }} perim={{ side.perim }}
{% endmacro %}
{% macro downbond(package) %}
* DOWN-BONDS
LDOWN vss downbond_mid {{ package.downbond_nh }}n
RDOWN downbond_mid 0 {{ package.downbond_ohm }}
{% endmacro %}
