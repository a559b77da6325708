* {{ cell }}: cross-coupled switching quad
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* Pair 1 (M1 on LO_P, M2 on LO_N) shares TAIL_P; pair 2 (M3 on LO_N, M4 on LO_P)
* shares TAIL_N. Each switch has four islands' share of {{ fingers }} finger(s),
* W = {{ w }} um, L = {{ l }} um. Each of the eight islands ends in two dummy gates
* on VSS whose drain and source are on the island's end nets: the pair's tail
* for an even finger count, else the two drains.
.subckt {{ cell }} LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
{%- set switches = [("M1", "OUT_P", "LO_P", "TAIL_P"), ("M2", "OUT_N", "LO_N", "TAIL_P"),
                    ("M3", "OUT_P", "LO_N", "TAIL_N"), ("M4", "OUT_N", "LO_P", "TAIL_N")] %}
{%- for name, drain, gate, tail in switches %}
* switch {{ name }}
{%- for island in range(4) %}
{%- for finger in range(fingers) %}
X{{ name }}_{{ island }}_{{ finger }} {{ drain }} {{ gate }} {{ tail }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}
{%- endfor %}
* dummies, two per island
{%- for pair, tail in [("PAIR1", "TAIL_P"), ("PAIR2", "TAIL_N")] %}
{%- for island in range(4) %}
{%- if fingers % 2 == 0 %}
XDUMMY_{{ pair }}_{{ island }}_0 {{ tail }} VSS {{ tail }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
XDUMMY_{{ pair }}_{{ island }}_1 {{ tail }} VSS {{ tail }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
{%- else %}
XDUMMY_{{ pair }}_{{ island }}_0 OUT_P VSS OUT_P VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
XDUMMY_{{ pair }}_{{ island }}_1 OUT_N VSS OUT_N VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }}
{%- endif %}
{%- endfor %}
{%- endfor %}
.ends {{ cell }}
