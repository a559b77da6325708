* {{ cell }}: plain {{ "nfet" if polarity == "n" else "pfet" }} mirror, outputs {{ ratios | join(":") }} to the reference
* Rendered by clarm.netlist from a sizing file; do not edit.
* The reference has {{ fingers }} finger(s) and each output ratio times as many, W = {{ w }} um, L = {{ l }} um.
* Each device (gate G) drains at DREF or Dn; the block ties G to the net
* that sets it, DREF for a diode-connected reference. The island ends in
* two dummy gates on DREF, since its end fingers belong to the reference.
* Dummy gates are tied to {{ "VSS" if polarity == "n" else "VDD" }}.
{%- set model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8" %}
{%- set rail = "VSS" if polarity == "n" else "VDD" %}
{%- set devices = ["REF"] %}
{%- for index in range(1, ratios | length + 1) %}{% set _ = devices.append("OUT" ~ index) %}{% endfor %}
{%- set drains = ["DREF"] %}
{%- for index in range(1, ratios | length + 1) %}{% set _ = drains.append("D" ~ index) %}{% endfor %}
.subckt {{ cell }} {{ drains | join(" ") }} G VSS{% if polarity == "p" %} VDD{% endif %}
{%- for device in devices %}
{%- set drain = drains[loop.index0] %}
{%- set count = fingers * ([1] + ratios)[loop.index0] %}
* {{ device }}: {{ count }} finger(s)
{%- for finger in range(count) %}
XM{{ device }}_{{ finger }} {{ drain }} G {{ rail }} {{ rail }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}
* island dummies
XDUMMYM_0 DREF {{ rail }} DREF {{ rail }} {{ model }} W={{ w }} L={{ l }}
XDUMMYM_1 DREF {{ rail }} DREF {{ rail }} {{ model }} W={{ w }} L={{ l }}
.ends {{ cell }}
