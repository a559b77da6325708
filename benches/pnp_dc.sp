* PNP array delta-VBE at equal emitter currents
* Each array's single unit E1 and its eight units E8 take 10 uA each from
* the supply, the bias core's branch current at 27 C, with base and
* collector at ground. The deck prints each emitter's VEB and dvbe_ratio,
* their difference over kT/q at the run's temperature, once per cell. The
* ratio is ln 8 = 2.079 for ideal units.

VDD vdd 0 {vdd}

* Tighten the relative tolerance, since at the default of 1e-3 the operating
* point may leave a junction current 0.05 % off, a VEB error of 13 uV
.options reltol=1e-6

* Read the run's temperature in C, since kT/q must follow it
BTEMPERATURE temperature 0 V=temper

* Bias array: B E1 E8 VSS
XBIAS 0 pnp_bias_e1 pnp_bias_e8 0 pnp_array_bias
IPNP_BIAS_1 vdd pnp_bias_e1 10u
IPNP_BIAS_8 vdd pnp_bias_e8 10u

* Smallest array: B E1 E8 VSS
XMIN 0 pnp_min_e1 pnp_min_e8 0 pnp_array_min
IPNP_MIN_1 vdd pnp_min_e1 10u
IPNP_MIN_8 vdd pnp_min_e8 10u

* Largest array: B E1 E8 VSS
XMAX 0 pnp_max_e1 pnp_max_e8 0 pnp_array_max
IPNP_MAX_1 vdd pnp_max_e1 10u
IPNP_MAX_8 vdd pnp_max_e8 10u

.control
op

* Take kT/q from the circuit's temperature
let thermal = 1.380649e-23 * (v(temperature) + 273.15) / 1.602176634e-19
echo "thermal voltage $&thermal V"

* Print both VEB and their ratio for each array
foreach cell bias min max
  let single = v(pnp_$cell{_e1})
  let eight = v(pnp_$cell{_e8})
  let ratio = (single - eight) / thermal
  echo "$cell emitters"
  echo "veb_e1 = $&single"
  echo "veb_e8 = $&eight"
  echo "dvbe_ratio = $&ratio"
end
.endc
.end
