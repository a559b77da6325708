* {{ cell }}: interdigitated res_xhigh_po array, {{ connection }} units
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* {{ resistors }} resistors of {{ units }} units each, W = {{ w }} um, L = {{ l }} um.
* ngspice ignores mult on res_xhigh_po, so every unit is its own instance.
{%- if connection == "series" %}
* Each resistor chains its units through internal joints R<k>_J<j>.
{%- endif %}
* The dummy unit at each row end has both heads and its substrate on VSS.
{%- set model = "sky130_fd_pr__res_xhigh_po_" ~ model_width %}
.subckt {{ cell }}{% for index in range(1, resistors + 1) %} R{{ index }}_A R{{ index }}_B{% endfor %} VSS
{%- for index in range(1, resistors + 1) %}
* resistor R{{ index }}
{%- for unit in range(units) %}
{%- if connection == "parallel" %}
{%- set first = "R" ~ index ~ "_A" %}
{%- set second = "R" ~ index ~ "_B" %}
{%- else %}
{%- set first = "R" ~ index ~ "_A" if unit == 0 else "R" ~ index ~ "_J" ~ (unit - 1) %}
{%- set second = "R" ~ index ~ "_B" if unit == units - 1 else "R" ~ index ~ "_J" ~ unit %}
{%- endif %}
XR{{ index }}_{{ unit }} {{ first }} {{ second }} VSS {{ model }} L={{ l }}
{%- endfor %}
{%- endfor %}
* dummies
XDUMMY_0 VSS VSS VSS {{ model }} L={{ l }}
XDUMMY_1 VSS VSS VSS {{ model }} L={{ l }}
.ends {{ cell }}
