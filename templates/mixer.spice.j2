* mixer: zero-IF mixer with the common-mode remover, bias block inside
* Rendered by clarm.netlist from sizing/mixer.yaml; do not edit.
* The degenerated input pair sinks the RF current from the tail nodes. Each
* quasi device sources into its side's tail node from a node S that the
* follower of the opposite RF input drives, so the common-mode current
* cancels. The sinks give the quad its DC current, and the quad commutates
* the tail currents into the loads.
* Every bias comes from the bias block. IB_SWITCH flows through the switch
* replica into a res_xhigh_po string, whose top is the tail target TT and
* whose middle the follower gate bias BF, both PTAT. The switch replica's
* gate LOB biases the LO gates, so the tail nodes sit near TT. The input
* replica's drain sits under a cascode on LOB of the switch replica's
* density, which holds it at TT, and the cascode's drain drives the input
* gates B1. A pfet lvt amplifier drives the quasi gates BQ until the quasi
* replica, on a node with the follower replica, carries IB_QUASI with its
* drain at the mean of the two tail nodes, so that it sees the quasi
* devices' own drain voltage. 20 kohm from the replica's drain to TAIL_P
* keeps that node from being a second high-impedance pole of the loop.
* The sources of the nodes S and of the replica node are one plain mirror
* of IB_SOURCES, so that the replica node follows them, and the sinks a
* plain mirror of IB_SINKS and IB_NODE.
* Each transistor of the block is listed finger by finger as the layout will
* draw it, in islands that end in two dummy gates on the body, whose drain
* and source are both on the island's end net. The quasi device and the
* follower of one side stand in an n-well on their shared source S.
{%- macro island(name, drain, gate, source, body, model, width, length, fingers) -%}
{%- set far = source if fingers % 2 == 0 else drain %}
{%- for finger in range(fingers) %}
X{{ name }}_{{ finger }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ model }} W={{ width }} L={{ length }}
{%- endfor %}
XDUMMY_{{ name }}_0 {{ source }} {{ body }} {{ source }} {{ body }} sky130_fd_pr__{{ model }} W={{ width }} L={{ length }}
XDUMMY_{{ name }}_1 {{ far }} {{ body }} {{ far }} {{ body }} sky130_fd_pr__{{ model }} W={{ width }} L={{ length }}
{%- endmacro %}
{%- macro part(name, drain, gate, source, body, entry, fingers) -%}
{{ island(name, drain, gate, source, body, entry.model | replace("sky130_fd_pr__", ""), entry.finger_width, entry.length, fingers) | trim }}
{%- endmacro %}
{%- macro resistor(name, plus, minus, unit) -%}
X{{ name }} {{ plus }} {{ minus }} VSS sky130_fd_pr__res_xhigh_po_{{ "%.2f" | format(unit[0]) | replace(".", "p") }} L={{ unit[1] }}
{%- endmacro %}
{%- macro mim(name, top, bottom, side) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ side }} L={{ side }}
{%- endmacro %}
{%- set q = devices.quasi_pair %}
{%- set f = devices.followers %}
{%- set r = replicas %}
{%- set amplifier = quasi_loop %}
{%- set degeneration = cells.mixer_degeneration %}
.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
* bias block
XBIAS VDD VSS SINK_GATE SOURCE_GATE B1 SINK_GATE QUASI_DRAIN LOB bias

* input pair and its degeneration
XINPUT TAIL_P TAIL_N GATE_P GATE_N SOURCE_P SOURCE_N VSS mixer_input_pair
XDEGENERATION SOURCE_P VSS SOURCE_N VSS VSS mixer_degeneration

* RF coupling into the input gates and the followers of the opposite side
{{ mim("CRF_P", "GATE_P", "RF_P", mim_sides_um.rf_coupling) }}
{{ mim("CRF_N", "GATE_N", "RF_N", mim_sides_um.rf_coupling) }}
{{ mim("CFOLLOWER_P", "FGATE_P", "RF_N", mim_sides_um.rf_coupling) }}
{{ mim("CFOLLOWER_N", "FGATE_N", "RF_P", mim_sides_um.rf_coupling) }}

* gate biases
{{ resistor("RGATE_P", "GATE_P", "B1", resistor_units.gate_bias) }}
{{ resistor("RGATE_N", "GATE_N", "B1", resistor_units.gate_bias) }}
{{ resistor("RFOLLOWER_P", "FGATE_P", "BF", resistor_units.gate_bias) }}
{{ resistor("RFOLLOWER_N", "FGATE_N", "BF", resistor_units.gate_bias) }}

* quasi device and follower of each side on node S
{%- for side in ("P", "N") %}
{{ part("QUASI_" ~ side, "TAIL_" ~ side, "BQ", "S_" ~ side, "S_" ~ side, q, q.fingers) | trim }}
{{ part("FOLLOWER_" ~ side, "VSS", "FGATE_" ~ side, "S_" ~ side, "S_" ~ side, f, f.fingers) | trim }}
{%- endfor %}

* sources of the nodes S and of the replica node SR, 8:8:1 of IB_SOURCES, and
* sinks of the tail nodes, 1:2 of IB_SINKS and IB_NODE together
XSOURCES SOURCE_GATE S_P S_N SR SOURCE_GATE VSS VDD mixer_sources
XSINKS SINK_GATE TAIL_P TAIL_N SINK_GATE VSS mixer_sinks

* quad, LO coupling and LO bias
XQUAD LO_NG LO_PG IF_N IF_P TAIL_N TAIL_P VSS mixer_switches
{{ mim("CLO_P", "LO_PG", "LO_P", mim_sides_um.lo_coupling) }}
{{ mim("CLO_N", "LO_NG", "LO_N", mim_sides_um.lo_coupling) }}
{{ resistor("RLO_P", "LO_PG", "LOB", resistor_units.gate_bias) }}
{{ resistor("RLO_N", "LO_NG", "LOB", resistor_units.gate_bias) }}

* loads and baseband capacitors
XLOADS VDD IF_P VDD IF_N VSS mixer_loads
XBASEBAND IF_P IF_N VSS VSS mixer_baseband

* switch replica on the tail string, fed by IB_SWITCH
{{ part("REPLICA_SWITCH", "LOB", "LOB", "TT", "VSS", r.switch, r.switch.fingers) | trim }}
{{ resistor("RTAIL_0", "TT", "BF", resistor_units.tail_string) }}
{{ resistor("RTAIL_1", "BF", "VSS", resistor_units.tail_string) }}
{{ mim("CLO_BIAS", "LOB", "VSS", mim_sides_um.lo_bias_hold) }}

* input replica under its cascode, fed by IB_INPUT into the input gate bias B1
{{ part("REPLICA_INPUT", "INPUT_DRAIN", "B1", "INPUT_SOURCE", "VSS", r.input, r.input.fingers) | trim }}
{%- set units = (r.input.degeneration_ohm / (resistors_ohm.degeneration * degeneration.units)) | round | int %}
{%- for unit in range(units) %}
{%- set plus = "INPUT_SOURCE" if unit == 0 else "INPUT_JOINT_" ~ (unit - 1) %}
{%- set minus = "VSS" if loop.last else "INPUT_JOINT_" ~ unit %}
{{ resistor("RREPLICA_INPUT_" ~ unit, plus, minus, [degeneration.unit_width, degeneration.unit_length]) }}
{%- endfor %}
{{ part("CASCODE", "B1", "LOB", "INPUT_DRAIN", "VSS", r.cascode, r.cascode.fingers) | trim }}
{{ mim("CINPUT_BIAS", "B1", "VSS", mim_sides_um.input_gate_hold) }}

* follower and quasi replicas on node SR; IB_QUASI sinks from the quasi replica
{{ part("REPLICA_FOLLOWER", "VSS", "BF", "SR", "SR", r.follower, r.follower.fingers) | trim }}
{{ part("REPLICA_QUASI", "QUASI_DRAIN", "BQ", "SR", "SR", r.quasi, r.quasi.fingers) | trim }}
{{ resistor("RQUASI_SENSE", "QUASI_DRAIN", "TAIL_P", resistor_units.quasi_sense) }}

* quasi gate loop: pfet lvt pair on its own well LT, nfet mirror load, output BQ.
* The output side is two halves with their gates on TAIL_P and TAIL_N, so it
* compares the replica's drain with the mean of the tail nodes
{{ island("LOOP_TAIL", "LT", "SOURCE_GATE", "VDD", "VDD", amplifier.tail.model, amplifier.tail.finger_width, amplifier.tail.length, 1) | trim }}
{{ island("LOOP_PAIR_A", "LA", "QUASI_DRAIN", "LT", "LT", amplifier.pair.model, amplifier.pair.finger_width, amplifier.pair.length, 2) | trim }}
{{ island("LOOP_PAIR_B_P", "BQ", "TAIL_P", "LT", "LT", amplifier.pair.model, amplifier.pair.finger_width, amplifier.pair.length, 1) | trim }}
{{ island("LOOP_PAIR_B_N", "BQ", "TAIL_N", "LT", "LT", amplifier.pair.model, amplifier.pair.finger_width, amplifier.pair.length, 1) | trim }}
{{ island("LOOP_LOAD_A", "LA", "LA", "VSS", "VSS", amplifier.load.model, amplifier.load.finger_width, amplifier.load.length, 1) | trim }}
{{ island("LOOP_LOAD_B", "BQ", "LA", "VSS", "VSS", amplifier.load.model, amplifier.load.finger_width, amplifier.load.length, 1) | trim }}
{{ mim("CQUASI_GATE", "BQ", "VSS", mim_sides_um.quasi_gate_hold) }}
.ends mixer
