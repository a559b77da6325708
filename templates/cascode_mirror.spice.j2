* {{ cell }}: cascoded {{ "nfet" if polarity == "n" else "pfet" }} mirror, outputs {{ ratios | join(":") }} to the reference
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* The reference has {{ fingers }} finger(s) and each output ratio times as many, W = {{ w }} um, L = {{ l }} um.
* Each mirror device (gate G) drains into its cascode (gate GC) at DREF or Dn.
* The mirror island ends in two dummy gates on DREF, since its end fingers
* belong to the reference. Each cascode
* has two islands, and each island ends in two dummy gates whose drain and
* source are on its end net: the mirror drain, or the output at an odd
* finger count. Dummy gates are tied to {{ "VSS" if polarity == "n" else "VDD" }}.
{%- set model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8" %}
{%- set rail = "VSS" if polarity == "n" else "VDD" %}
{%- set devices = ["REF"] %}
{%- for index in range(1, ratios | length + 1) %}{% set _ = devices.append("OUT" ~ index) %}{% endfor %}
{%- set drains = ["DREF"] %}
{%- for index in range(1, ratios | length + 1) %}{% set _ = drains.append("D" ~ index) %}{% endfor %}
.subckt {{ cell }} {{ drains | join(" ") }} G GC {{ devices | join(" ") }} VSS{% if polarity == "p" %} VDD{% endif %}
{%- for device in devices %}
{%- set drain = drains[loop.index0] %}
{%- set count = fingers * ([1] + ratios)[loop.index0] %}
* {{ device }}: mirror and cascode of {{ count }} finger(s)
{%- for finger in range(count) %}
XM{{ device }}_{{ finger }} {{ drain }} G {{ rail }} {{ rail }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- for finger in range(count) %}
XC{{ device }}_{{ finger }} {{ device }} GC {{ drain }} {{ rail }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- set far_end = drain if (count // 2) % 2 == 0 else device %}
{%- for island in range(2) %}
XDUMMYC{{ device }}{{ island }}_0 {{ drain }} {{ rail }} {{ drain }} {{ rail }} {{ model }} W={{ w }} L={{ l }}
XDUMMYC{{ device }}{{ island }}_1 {{ far_end }} {{ rail }} {{ far_end }} {{ rail }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}
* mirror island dummies
XDUMMYM_0 DREF {{ rail }} DREF {{ rail }} {{ model }} W={{ w }} L={{ l }}
XDUMMYM_1 DREF {{ rail }} DREF {{ rail }} {{ model }} W={{ w }} L={{ l }}
.ends {{ cell }}
