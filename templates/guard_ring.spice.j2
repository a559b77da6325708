* {{ cell }}: guard ring drawn alone, {{ width }} um x {{ height }} um opening
* Rendered by clarm.netlist from sizing/primitives.yaml; do not edit.
* A closed p-tap ring on VSS{% if nwell %}, around an n-well with its closed n-tap ring on VDD{% endif %}. It holds no device.
.subckt {{ cell }} {% if nwell %}VDD {% endif %}VSS
.ends {{ cell }}
