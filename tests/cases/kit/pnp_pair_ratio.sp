* 1:8 PNP pair at 10 uA over temperature
* One sky130_fd_pr__pnp_05v5_W3p40L3p40 takes 10 uA into its emitter, and
* eight such units in parallel take 10 uA into their joined emitters. Bases
* and collectors sit at ground, so each emitter voltage is its VEB. The
* eight are separate instances, as the layout draws them, and carry no
* multiplier. Beside them the same pair of sky130_fd_pr__pnp_05v5_W0p68L0p68
* units shows why the design avoids the small unit.
*
* Each point runs alterparam, reset, option temp, then op. The emitter
* current and the point number are netlist parameters that no point leaves
* at their netlist value, so each point's printed current and number show
* that its own alterparam took. A zero-volt source in series with each
* emitter measures the current.
*
* Points in print order
*   1   27 C
*   2  125 C
*   3  -40 C

.lib "{library}" tt

* Pin the seed, although the tt library switches mismatch off
.option seed=1

* Current and number that no point asks for
.param current = 1u
.param number = 0

* Single 3.40 um unit
IONE 0 one {current}
VONE one emitter_one 0
XONE 0 0 emitter_one sky130_fd_pr__pnp_05v5_W3p40L3p40

* Eight 3.40 um units
IEIGHT 0 eight {current}
VEIGHT eight emitter_eight 0
XEIGHT1 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT2 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT3 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT4 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT5 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT6 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT7 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XEIGHT8 0 0 emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40

* Single 0.68 um unit
ISMALLONE 0 small_one {current}
VSMALLONE small_one small_emitter_one 0
XSMALLONE 0 0 small_emitter_one sky130_fd_pr__pnp_05v5_W0p68L0p68

* Eight 0.68 um units
ISMALLEIGHT 0 small_eight {current}
VSMALLEIGHT small_eight small_emitter_eight 0
XSMALLEIGHT1 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT2 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT3 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT4 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT5 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT6 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT7 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68
XSMALLEIGHT8 0 0 small_emitter_eight sky130_fd_pr__pnp_05v5_W0p68L0p68

* Point number and circuit temperature as voltages
VNUMBER number 0 {number}
BTEMPERATURE temperature 0 v = temper

.control
set numdgt=12

* Point 1 at 27 C
alterparam current = 10u
alterparam number = 1
reset
option temp = 27
op
let point = v(number)
let temperature_c = v(temperature)
let one_a = i(vone)
let eight_a = i(veight)
let veb_one_v = v(one)
let veb_eight_v = v(eight)
let small_one_a = i(vsmallone)
let small_eight_a = i(vsmalleight)
let small_veb_one_v = v(small_one)
let small_veb_eight_v = v(small_eight)
print point temperature_c one_a eight_a veb_one_v veb_eight_v
print small_one_a small_eight_a small_veb_one_v small_veb_eight_v

* Point 2 at 125 C
alterparam current = 10u
alterparam number = 2
reset
option temp = 125
op
let point = v(number)
let temperature_c = v(temperature)
let one_a = i(vone)
let eight_a = i(veight)
let veb_one_v = v(one)
let veb_eight_v = v(eight)
let small_one_a = i(vsmallone)
let small_eight_a = i(vsmalleight)
let small_veb_one_v = v(small_one)
let small_veb_eight_v = v(small_eight)
print point temperature_c one_a eight_a veb_one_v veb_eight_v
print small_one_a small_eight_a small_veb_one_v small_veb_eight_v

* Point 3 at -40 C
alterparam current = 10u
alterparam number = 3
reset
option temp = -40
op
let point = v(number)
let temperature_c = v(temperature)
let one_a = i(vone)
let eight_a = i(veight)
let veb_one_v = v(one)
let veb_eight_v = v(eight)
let small_one_a = i(vsmallone)
let small_eight_a = i(vsmalleight)
let small_veb_one_v = v(small_one)
let small_veb_eight_v = v(small_eight)
print point temperature_c one_a eight_a veb_one_v veb_eight_v
print small_one_a small_eight_a small_veb_one_v small_veb_eight_v
.endc

.end
