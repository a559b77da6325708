* {{ cell }}: common-centroid cap_mim_m3_1 array
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* {{ capacitors }} capacitors of {{ units }} units each in a {{ array_side }} x {{ array_side }} array, W = L = {{ w }} um.
* Every unit is its own instance, c0 the top plate and c1 the metal 3 bottom plate.
* The bottom plates of all capacitors share the port BOTTOM.
* The {{ dummies }} dummy units of the ring around the array have both plates on VSS.
{%- set model = "sky130_fd_pr__cap_mim_m3_1" %}
.subckt {{ cell }}{% for index in range(1, capacitors + 1) %} C{{ index }}_TOP{% endfor %} BOTTOM VSS
{%- for index in range(1, capacitors + 1) %}
* capacitor C{{ index }}
{%- for unit in range(units) %}
XC{{ index }}_{{ unit }} C{{ index }}_TOP BOTTOM {{ model }} W={{ w }} L={{ w }}
{%- endfor %}
{%- endfor %}
* dummies
{%- for unit in range(dummies) %}
XDUMMY_{{ unit }} VSS VSS {{ model }} W={{ w }} L={{ w }}
{%- endfor %}
.ends {{ cell }}
