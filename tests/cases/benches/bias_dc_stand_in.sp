* DC stand-in of the bias: a 1:8 diode pair and two outputs that follow the supply linearly
* The block XDUT holds a junction diode of one unit at EA and one of eight
* units at E8, each fed 10 uA from VDD, so that delta-VBE over kT/q is
* ln((I / IS + 1) / (I / (8 IS) + 1)), ln 8 within 1e-10. Output IB_REF
* sources ISRC_REF from VDD in parallel with RSRC_REF into 10 kohm to ground.
* Output IB_CASC sinks ISNK_CASC, GSNK_CASC times v(vdd) and RSNK_CASC from
* 10 kohm to the loads' own supply VLOAD, so VIB_CASC reads a negative
* current and VDD carries only the block's current.
* The runner writes .temp and .param vdd ahead of these lines.
*
* The deck writes dc_point.txt after an op at the corner's supply and
* dc_1.62.txt, dc_1.80.txt and dc_1.98.txt after an op at each sweep supply,
* for python3 -m clarm.measure dc.

.param emitter = 10e-6
.param saturation = 1e-16
.param core_ohm = 200e3
.param source_ref = 20e-6
.param source_ref_ohm = 2.5e6
.param sink_casc = 10e-6
.param sink_casc_siemens = 0.8e-6
.param sink_casc_ohm = 1e6
.param load_ohm = 10e3
.param load_supply = 1.8

* Tighten the tolerances, since at the default reltol of 1e-3 a junction current may converge 0.05 % off
.options reltol=1e-9 abstol=1e-15 vntol=1e-12

* Diode of one unit, without temperature dependence of its saturation current
.model junction d is={saturation} n=1 xti=0 eg=0

.subckt bias vdd ib_ref ib_casc
* Core: 1:8 diode pair at equal currents, and a resistor that draws the rest of the core's current
IEA vdd ea {emitter}
IE8 vdd e8 {emitter}
DEA ea 0 junction area=1
DE8 e8 0 junction area=8
RCORE vdd 0 {core_ohm}

* Output IB_REF, sourced from VDD
ISRC_REF vdd ib_ref {source_ref}
RSRC_REF vdd ib_ref {source_ref_ohm}

* Output IB_CASC, sunk to ground
ISNK_CASC ib_casc 0 {sink_casc}
GSNK_CASC ib_casc 0 vdd 0 {sink_casc_siemens}
RSNK_CASC ib_casc 0 {sink_casc_ohm}
.ends

* Supply of the block, which alterparam moves
.param supply = {vdd}
VDD vdd 0 {supply}

* Read the run's temperature in C
BTEMPERATURE temperature 0 V = temper

XDUT vdd ib_ref ib_casc bias

* Loads, each behind its ammeter, on their own supply
VLOAD vload 0 {load_supply}
VIB_REF ib_ref load_ref 0
RLOAD_REF load_ref 0 {load_ohm}
VIB_CASC ib_casc load_casc 0
RLOAD_CASC vload load_casc {load_ohm}

.control
set wr_singlescale
set wr_vecnames

* Set the op plot's scale to vdd, since wrdata writes the scale first
op
setscale vdd
wrdata dc_point.txt v(xdut.ea) v(xdut.e8) v(temperature) i(vdd) i(vib_ref) i(vib_casc)

* Reset after each alterparam, since without it ngspice-45 keeps the old supply
foreach level 1.62 1.80 1.98
  alterparam supply = $level
  reset
  op
  setscale vdd
  wrdata dc_{$level}.txt i(vdd) i(vib_ref) i(vib_casc)
end
.endc
.end
