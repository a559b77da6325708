* {{ cell }}: differential pair, {{ common }} common, ABBA islands
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* Each device has two islands of {{ fingers }} finger(s), W = {{ w }} um, L = {{ l }} um.
{%- if polarity == "n" %}
* Each island ends in a dummy gate on VSS whose drain and source are both
* on the island's end net: the source, or the drain for an odd finger count.
{%- else %}
* The pfet pair stands in an n-well on VDD. Each island ends in a dummy gate
* on VDD whose drain and source are both on the island's end net: the
* source, or the drain for an odd finger count.
{%- endif %}
{%- set gate_a = "GA" if common == "source" else "G" %}
{%- set gate_b = "GB" if common == "source" else "G" %}
{%- set ports = "DA DB GA GB SA SB VSS" if common == "source" else "DA DB G SA SB VSS" %}
{%- set ports = ports if polarity == "n" else ports ~ " VDD" %}
{%- set body = "VSS" if polarity == "n" else "VDD" %}
{%- set model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8" %}
.subckt {{ cell }} {{ ports }}
{%- for device, gate, source, drain in [("A", gate_a, "SA", "DA"), ("B", gate_b, "SB", "DB")] %}
{%- set far_end = source if fingers % 2 == 0 else drain %}
* device {{ device }}
{%- for island in range(2) %}
{%- for finger in range(fingers) %}
X{{ device }}{{ island }}_{{ finger }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
XDUMMY{{ device }}{{ island }}_0 {{ source }} {{ body }} {{ source }} {{ body }} {{ model }} W={{ w }} L={{ l }}
XDUMMY{{ device }}{{ island }}_1 {{ far_end }} {{ body }} {{ far_end }} {{ body }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}
.ends {{ cell }}
