* Start-up bench of the bias
* The supply and the loads' supply ramp from 0 V to {vdd} in {ramp}, and the
* outputs drive the loads of the dc bench through their ammeters VIB_NAME.
* The run lasts 200 us with a 20 ns maximum step, which leaves at least
* 100 us after the 90 % point of the longest ramp of 100 us. The deck writes
* startup.txt, then runs op at the final supply and writes startup_live.txt.
* The post script python3 -m clarm.measure startup prints settle_us, the
* worst of the outputs, and settle_NAME_us for each.
*
* The supply has both a dc value and its ramp, since op takes the dc value
* while tran starts from the ramp's 0 V.

.options klu

* Find every operating point by source stepping alone, from 0 V as the supply
* ramp does, with every node shunted to ground by 1 Tohm, which draws 2 pA at
* most. A direct Newton start or gmin stepping overflowed the res_xhigh_po
* model's B-source in some mismatch samples, and without the shunt source
* stepping reached a false solution with RB at 4.5 V in two samples of the
* resistance extraction
.options noopiter gminsteps=0 rshunt=1e12

* Integrate with Gear's method, since the trapezoidal rule rang from one
* 20 ns step to the next on IB_QUASI by 2 % after every output had settled,
* in the resistor study at high resistance and -40 C
.options method=gear

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* Bias: VDD VSS IB_SINKS IB_SOURCES IB_INPUT IB_NODE IB_QUASI IB_SWITCH
XDUT vdd 0 ib_sinks ib_sources ib_input ib_node ib_quasi ib_switch bias

* Loads of the outputs on their own ramped supply, as in the dc bench
VLOAD vload 0 dc {vdd} pwl(0 0 {ramp} {vdd})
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
tran 20n 200u 0 20n
wrdata startup.txt v(vdd) i(vib_sinks) i(vib_sources) i(vib_input) i(vib_node) i(vib_quasi) i(vib_switch)

* Turn off the transient fallback, as the dc bench does, so that an
* operating point that source stepping cannot reach voids the run
optran 0 0 1 0 0 0

* Set the op plot's scale to vdd, since wrdata writes the scale first
op
setscale vdd
wrdata startup_live.txt i(vib_sinks) i(vib_sources) i(vib_input) i(vib_node) i(vib_quasi) i(vib_switch)
.endc
.end
