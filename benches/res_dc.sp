* Resistor array match at the blocks' currents
* Each resistor of each array carries its own current, with its ends held
* where its block holds them. The mixer loads hang from the supply and a
* sink draws 1 mA from each. The bias resistors are fed 10 uA each from the
* supply, their far ends held at 0.65 V, the emitter of the eight PNP units.
* The smallest array runs at the mixer loads' current a micrometre of unit
* width (30 uA for two 0.35 um units) and the largest at the bias current,
* both hung from the supply like the loads. A 0 V source in series with
* each resistor measures its current. The deck prints each resistor's
* resistance and res_match_pct, the largest difference of a resistor from
* the array's mean over that mean, once per cell.

VDD vdd 0 {vdd}

* Mixer loads: R1_A R1_B R2_A R2_B VSS
XMIXER res_mixer_1a res_mixer_1b res_mixer_2a res_mixer_2b 0 res_array_mixer
VRES_MIXER_1 vdd res_mixer_1a 0
VRES_MIXER_2 vdd res_mixer_2a 0
IRES_MIXER_1 res_mixer_1b 0 1m
IRES_MIXER_2 res_mixer_2b 0 1m

* Bias resistors: R1_A R1_B R2_A R2_B VSS
XBIAS res_bias_1a res_bias_1b res_bias_2a res_bias_2b 0 res_array_bias
IRES_BIAS_1 vdd res_bias_1s 10u
IRES_BIAS_2 vdd res_bias_2s 10u
VRES_BIAS_1 res_bias_1s res_bias_1a 0
VRES_BIAS_2 res_bias_2s res_bias_2a 0
VEND_BIAS_1 res_bias_1b 0 0.65
VEND_BIAS_2 res_bias_2b 0 0.65

* Smallest array: R1_A R1_B R2_A R2_B VSS
XMIN res_min_1a res_min_1b res_min_2a res_min_2b 0 res_array_min
VRES_MIN_1 vdd res_min_1a 0
VRES_MIN_2 vdd res_min_2a 0
IRES_MIN_1 res_min_1b 0 30u
IRES_MIN_2 res_min_2b 0 30u

* Largest array: R1_A R1_B R2_A R2_B R3_A R3_B R4_A R4_B VSS
XMAX res_max_1a res_max_1b res_max_2a res_max_2b res_max_3a res_max_3b res_max_4a res_max_4b 0 res_array_max
VRES_MAX_1 vdd res_max_1a 0
VRES_MAX_2 vdd res_max_2a 0
VRES_MAX_3 vdd res_max_3a 0
VRES_MAX_4 vdd res_max_4a 0
IRES_MAX_1 res_max_1b 0 10u
IRES_MAX_2 res_max_2b 0 10u
IRES_MAX_3 res_max_3b 0 10u
IRES_MAX_4 res_max_4b 0 10u

.control
op

* Compare the two resistors of each pair array
foreach cell mixer bias min
  let one = (v(res_$cell{_1a}) - v(res_$cell{_1b})) / i(vres_$cell{_1})
  let two = (v(res_$cell{_2a}) - v(res_$cell{_2b})) / i(vres_$cell{_2})
  let mean = (one + two) / 2
  let first = abs(one - mean)
  let second = abs(two - mean)
  let match = 100 * (first + second + abs(first - second)) / 2 / mean
  echo "$cell resistances $&one $&two ohm"
  echo "res_match_pct = $&match"
end

* Compare the four resistors of the largest array, taking the larger of two twice
let one = (v(res_max_1a) - v(res_max_1b)) / i(vres_max_1)
let two = (v(res_max_2a) - v(res_max_2b)) / i(vres_max_2)
let three = (v(res_max_3a) - v(res_max_3b)) / i(vres_max_3)
let four = (v(res_max_4a) - v(res_max_4b)) / i(vres_max_4)
let mean = (one + two + three + four) / 4
let first = abs(one - mean)
let second = abs(two - mean)
let third = abs(three - mean)
let fourth = abs(four - mean)
let low = (first + second + abs(first - second)) / 2
let high = (third + fourth + abs(third - fourth)) / 2
let match = 100 * (low + high + abs(low - high)) / 2 / mean
echo "max resistances $&one $&two $&three $&four ohm"
echo "res_match_pct = $&match"
.endc
.end
