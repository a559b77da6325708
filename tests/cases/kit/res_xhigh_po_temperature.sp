* res_xhigh_po over temperature
* One sky130_fd_pr__res_xhigh_po_0p69 of L = 5 um sits with r1 and sub at
* ground behind a DC source on r0. Beside it a plain resistor of 10 kohm
* carries the card's body coefficients, tc1 = -2.47e-3 per K and
* tc2 = 2.7e-6 per K^2 against tnom = 25 C, so its ratio over temperature
* proves that each point ran at the temperature asked.
*
* Each point runs alterparam, reset, option temp, then op. In ngspice-45
* alterparam without reset leaves the netlist value in place, and reset
* discards an earlier option temp. The drive changes sign from point to
* point, so each point's printed drive shows that its own alterparam took.
* The sign leaves the resistance alone, since the body depends on
* |v(t1,t2)| and sub stays at the potential of r1.
*
* Points in print order
*   1   27 C  +1 V
*   2  125 C  -1 V
*   3  -40 C  +1 V

.lib "{library}" tt

* Drive that no point asks for
.param drive = 0.5

* Kit resistor: r0 r1 sub
VKIT kit 0 {drive}
XKIT kit 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=5

* Control resistor with the card's coefficients
VCONTROL control 0 {drive}
RCONTROL control 0 control_body r=10k
.model control_body r tc1=-2.47e-3 tc2=2.7e-6 tnom=25

* Circuit temperature as a voltage
BTEMPERATURE temperature 0 v = temper

.control
set numdgt=12

* Point 1 at 27 C
alterparam drive = 1
reset
option temp = 27
op
let point = 1
let temperature_c = v(temperature)
let drive_v = v(kit)
let kit_ohm = v(kit) / (-i(vkit))
let control_ohm = v(control) / (-i(vcontrol))
print point temperature_c drive_v kit_ohm control_ohm

* Point 2 at 125 C
alterparam drive = -1
reset
option temp = 125
op
let point = 2
let temperature_c = v(temperature)
let drive_v = v(kit)
let kit_ohm = v(kit) / (-i(vkit))
let control_ohm = v(control) / (-i(vcontrol))
print point temperature_c drive_v kit_ohm control_ohm

* Point 3 at -40 C
alterparam drive = 1
reset
option temp = -40
op
let point = 3
let temperature_c = v(temperature)
let drive_v = v(kit)
let kit_ohm = v(kit) / (-i(vkit))
let control_ohm = v(control) / (-i(vcontrol))
print point temperature_c drive_v kit_ohm control_ohm
.endc

.end
