* DC bench of the bias
* The bias drives each IB_* output into a load like the one that the mixer
* gives it, through an ammeter VIB_NAME, from the loads' own supply, so that
* VDD carries the bias block's current alone:
*
* | Output | Load |
* | --- | --- |
* | IB_SINKS | nfet diode of the sink mirror's reference, 8 um by 0.5 um |
* | IB_INPUT | the input replica's drain, held at the 0.5 V tail target |
* | IB_NODE | the replica node, a pfet follower of 15 um by 0.15 um with its gate at 0.25 V |
* | IB_SWITCH | the switch replica, an nfet diode of 6 um by 0.15 um on the 0.5 V tail target |
* | IB_SOURCES | pfet diode of the source mirror's reference, 40 um by 0.5 um |
* | IB_QUASI | the quasi replica's drain, held at the 0.5 V tail target |
*
* The deck runs op at the corner's supply and writes dc_point.txt, then at
* 1.62, 1.80 and 1.98 V runs alterparam, reset, op and writes dc_S.txt. The
* post script python3 -m clarm.measure dc prints dvbe_ratio, idd_ua and
* line_reg_pct. A reset discards the corner's temperature, so each point
* sets it again from the first op.

.options klu

* Find every operating point by source stepping alone, from 0 V as the supply
* ramp does, with every node shunted to ground by 1 Tohm, which draws 2 pA at
* most. A direct Newton start or gmin stepping overflowed the res_xhigh_po
* model's B-source in some mismatch samples, and without the shunt source
* stepping reached a false solution with RB at 4.5 V in two samples of the
* resistance extraction
.options noopiter gminsteps=0 rshunt=1e12

.param supply = {vdd}
VDD vdd 0 {supply}

* Bias: VDD VSS IB_SINKS IB_SOURCES IB_INPUT IB_NODE IB_QUASI IB_SWITCH
XDUT vdd 0 ib_sinks ib_sources ib_input ib_node ib_quasi ib_switch bias

* Circuit temperature in C, for kT/q
BTEMPERATURE temperature 0 V = temper

* Loads of the outputs on their own supply
VLOAD vload 0 {supply}
VIB_SINKS ib_sinks load_sinks 0
XLOAD_SINKS load_sinks load_sinks 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5
VTARGET target 0 0.5
VIB_INPUT ib_input target 0
VIB_QUASI target ib_quasi 0
VFOLLOWER_GATE follower_gate 0 0.25
VIB_NODE ib_node load_node 0
XLOAD_NODE 0 follower_gate load_node load_node sky130_fd_pr__pfet_01v8 W=15 L=0.15
VIB_SWITCH ib_switch load_switch 0
XLOAD_SWITCH load_switch load_switch target 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15
VIB_SOURCES load_sources ib_sources 0
XLOAD_SOURCES load_sources load_sources vload vload sky130_fd_pr__pfet_01v8 W=40 L=0.5

.control
set wr_singlescale
set wr_vecnames

* Turn off ngspice's transient fallback, which takes the end of a 10 us
* transient from zero as the operating point when source stepping fails and
* need not land on a point that the block holds. An operating point that
* source stepping cannot reach then fails with an error, which voids the run.
* optran's first three entries keep Newton and gmin stepping off, and the
* .options above keep them off after each reset
optran 0 0 1 0 0 0

* Take the corner's own supply
op
set corner_temperature = "$&v(temperature)"
setscale vdd
wrdata dc_point.txt v(xdut.ea) v(xdut.e8) v(temperature) i(vdd) i(vib_sinks) i(vib_sources) i(vib_input) i(vib_node) i(vib_quasi) i(vib_switch)

* Run the three supplies
foreach point 1.62 1.80 1.98
  alterparam supply = $point
  reset
  option temp = $corner_temperature
  op
  setscale vdd
  echo "dc point $point V: supply $&v(vdd) V at $&v(temperature) C"
  wrdata dc_{$point}.txt i(vdd) i(vib_sinks) i(vib_sources) i(vib_input) i(vib_node) i(vib_quasi) i(vib_switch)
end
.endc
.end
