{%- set model = "sky130_fd_pr__pnp_05v5_W3p40L3p40" %}
{%- set side = 2 * dummy_rings + 3 %}
* {{ cell }}: ratioed pnp_05v5_W3p40L3p40 array, nine units in a {{ side }} x {{ side }} array with dummies
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* The centre unit is E1 and the eight around it are E8, each its own instance.
* The collector is the substrate, VSS, and the base B is every unit's n-well.
* Each dummy's emitter is tied to its base, so that it never conducts.
.subckt {{ cell }} B E1 E8 VSS
* single unit
XE1 VSS B E1 {{ model }}
* eight units
{%- for unit in range(1, 9) %}
XE8_{{ unit }} VSS B E8 {{ model }}
{%- endfor %}
* dummies
{%- for unit in range(side * side - 9) %}
XDUMMY_{{ unit }} VSS B B {{ model }}
{%- endfor %}
.ends {{ cell }}
