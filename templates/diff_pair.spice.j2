* {{ cell }}: differential pair, {{ common }} common, ABBA islands
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* Each device has two islands of {{ fingers }} finger(s), W = {{ w }} um, L = {{ l }} um.
* Each island ends in a dummy gate on VSS whose drain and source are both
* on the island's end net: the source, or the drain for an odd finger count.
{%- set gate_a = "GA" if common == "source" else "G" %}
{%- set gate_b = "GB" if common == "source" else "G" %}
{%- set ports = "DA DB GA GB SA SB VSS" if common == "source" else "DA DB G SA SB VSS" %}
.subckt {{ cell }} {{ ports }}
{%- for device, gate, source, drain in [("A", gate_a, "SA", "DA"), ("B", gate_b, "SB", "DB")] %}
{%- set far_end = source if fingers % 2 == 0 else drain %}
* device {{ device }}
{%- for island in range(2) %}
{%- for finger in range(fingers) %}
X{{ device }}{{ island }}_{{ finger }} {{ drain }} {{ gate }} {{ source }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
{%- endfor %}
XDUMMY{{ device }}{{ island }}_0 {{ source }} VSS {{ source }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
XDUMMY{{ device }}{{ island }}_1 {{ far_end }} VSS {{ far_end }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}
.ends {{ cell }}
