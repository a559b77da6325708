* bias: amplifier-forced delta-VBE PTAT bias of the mixer
* Rendered by clarm.netlist from sizing/bias.yaml; do not edit.
* The sources' reference feeds E1 of the 1:8 PNP array and their first output
* feeds the resistor into E8, each through one resistor of the lift pair. A
* two-stage amplifier holds the lifted branch tops SA and SB equal, so the
* PTAT resistor carries kT/q ln 8 and the branch current is PTAT. The lift
* of twice delta-VBE raises the amplifier's input so that its tail stays
* saturated at 125 C, where VEB is lowest. The amplifier drives the sources'
* gate G through a pfet diode, and no diode-connected pfet sits above an
* emitter. The pfet cascodes take their gates on VSS, since a self-biased
* cascode gate would hold a second zero-current state. IB_SWITCH and
* IB_NODE come from a plain pfet mirror and the sunk outputs from a plain
* nfet mirror, since their loads leave no room for a cascode at 1.62 V.
* Each transistor of the block is listed finger by finger as the layout draws
* it, in islands that end in dummy gates on the body, whose drain and source
* are both on the island's end net.
{%- set d = devices %}
{%- macro device(name, drain, gate, source, body, part) -%}
{%- set far = source if part.fingers % 2 == 0 else drain %}
{%- for island in range(part.islands) %}
{%- for finger in range(part.fingers) %}
X{{ name }}_{{ island }}_{{ finger }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ part.model }} W={{ part.finger_width }} L={{ part.length }}
{%- endfor %}
XDUMMY_{{ name }}_{{ island }}_0 {{ source }} {{ body }} {{ source }} {{ body }} sky130_fd_pr__{{ part.model }} W={{ part.finger_width }} L={{ part.length }}
XDUMMY_{{ name }}_{{ island }}_1 {{ far }} {{ body }} {{ far }} {{ body }} sky130_fd_pr__{{ part.model }} W={{ part.finger_width }} L={{ part.length }}
{%- endfor %}
{%- endmacro %}
.subckt bias VDD VSS IB_SINKS IB_SOURCES IB_INPUT IB_NODE IB_QUASI IB_SWITCH
* core: reference into E1, first output through the PTAT resistor into E8, second output to the tail diode
XSOURCES SOURCE_REF SOURCE_1 SOURCE_2 G VSS SA SB NA VSS VDD bias_sources
XLIFT SA EA SB RB VSS bias_lift
XPNP VSS EA E8 VSS bias_pnp
* the second resistor of the matched pair is a dummy, both ends on VSS
XRESISTOR RB E8 VSS VSS VSS bias_resistor
* amplifier, first stage: lvt pair on SB and SA, lvt pfet mirror load, tail mirrored from the core
{{ device("AMPLIFIER_A", "X", "SB", "T", "VSS", d.input_pair) }}
{{ device("AMPLIFIER_B", "Y", "SA", "T", "VSS", d.input_pair) }}
{{ device("LOAD_A", "X", "X", "VDD", "VDD", d.load) }}
{{ device("LOAD_B", "Y", "X", "VDD", "VDD", d.load) }}
{{ device("TAIL_DIODE", "NA", "NA", "VSS", "VSS", d.tail) }}
{{ device("TAIL", "T", "NA", "VSS", "VSS", d.tail) }}
* amplifier, second stage: a pfet at the load's voltage into an nfet mirror that pulls on the gate diode
{{ device("STAGE", "Z", "Y", "VDD", "VDD", d.stage) }}
{{ device("STAGE_DIODE", "Z", "Z", "VSS", "VSS", d.stage_mirror) }}
{{ device("DRIVE", "G", "Z", "VSS", "VSS", d.stage_mirror) }}
{{ device("GATE_DIODE", "G", "G", "VDD", "VDD", d.gate_diode) }}
* compensation of the first stage's output
XCOMPENSATION Y VDD sky130_fd_pr__cap_mim_m3_1 W={{ d.compensation.side }} L={{ d.compensation.side }}
* start-up: a weak pfet holds SU high until the tail mirror conducts, and SU pulls G down
{{ device("START_PULL", "SU", "VSS", "VDD", "VDD", d.start_pull) }}
{{ device("START_SENSE", "SU", "NA", "VSS", "VSS", d.start_sense) }}
{{ device("START", "G", "SU", "VSS", "VSS", d.start) }}
* cascoded sourced outputs, the last one the reference of the sinks
XOUTPUTS OUTPUT_REF OUTPUT_1 OUTPUT_2 G VSS IB_SINKS IB_INPUT NREF VSS VDD bias_outputs
* plain sourced outputs
XTAPS IB_SWITCH IB_NODE G VSS VDD bias_taps
* plain sunk outputs, the reference diode-connected
XSINKS NREF IB_QUASI IB_SOURCES NREF VSS bias_sinks
.ends bias
