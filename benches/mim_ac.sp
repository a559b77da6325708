* MiM array capacitance and match at 915 MHz
* Each array is placed once for every capacitor. In each copy that
* capacitor's top plate hangs on a source that carries 1 V of AC at
* 915 MHz, and every other port is AC ground: the other top plates at 0 V,
* BOTTOM on the supply as under the mixer's loads, and VSS at 0 V. So the
* capacitance read at a top plate holds the capacitor itself and every
* parasitic of its plate and wiring.
*
* From the admittance Y of each driven top plate the deck prints the
* capacitance Im(Y) / omega of every capacitor, and cap_match_pct, the
* largest difference of a capacitor from the array's mean over that mean,
* once per cell.

VDD vdd 0 {vdd}

* Mixer baseband capacitors: C1_TOP C2_TOP BOTTOM VSS
XMIXER_1 mim_mixer_1 0 vdd 0 mim_array_mixer
VMIM_MIXER_1 mim_mixer_1 0 dc 0 ac 1
XMIXER_2 0 mim_mixer_2 vdd 0 mim_array_mixer
VMIM_MIXER_2 mim_mixer_2 0 dc 0 ac 1

* Smallest array: C1_TOP C2_TOP BOTTOM VSS
XMIN_1 mim_min_1 0 vdd 0 mim_array_min
VMIM_MIN_1 mim_min_1 0 dc 0 ac 1
XMIN_2 0 mim_min_2 vdd 0 mim_array_min
VMIM_MIN_2 mim_min_2 0 dc 0 ac 1

* Largest array: C1_TOP C2_TOP C3_TOP C4_TOP BOTTOM VSS
XMAX_1 mim_max_1 0 0 0 vdd 0 mim_array_max
VMIM_MAX_1 mim_max_1 0 dc 0 ac 1
XMAX_2 0 mim_max_2 0 0 vdd 0 mim_array_max
VMIM_MAX_2 mim_max_2 0 dc 0 ac 1
XMAX_3 0 0 mim_max_3 0 vdd 0 mim_array_max
VMIM_MAX_3 mim_max_3 0 dc 0 ac 1
XMAX_4 0 0 0 mim_max_4 vdd 0 mim_array_max
VMIM_MAX_4 mim_max_4 0 dc 0 ac 1

.control
ac lin 1 915meg 915meg
let omega = 2 * pi * 915e6

* Compare the two capacitors of each pair array
foreach cell mixer min
  let one = 1e15 * imag(-i(vmim_$cell{_1})) / omega
  let two = 1e15 * imag(-i(vmim_$cell{_2})) / omega
  let mean = (one + two) / 2
  let first = abs(one - mean)
  let second = abs(two - mean)
  let match = 100 * (first + second + abs(first - second)) / 2 / mean
  echo "$cell capacitances $&one $&two fF"
  echo "cap_match_pct = $&match"
end

* Compare the four capacitors of the largest array, taking the larger of two twice
let one = 1e15 * imag(-i(vmim_max_1)) / omega
let two = 1e15 * imag(-i(vmim_max_2)) / omega
let three = 1e15 * imag(-i(vmim_max_3)) / omega
let four = 1e15 * imag(-i(vmim_max_4)) / omega
let mean = (one + two + three + four) / 4
let first = abs(one - mean)
let second = abs(two - mean)
let third = abs(three - mean)
let fourth = abs(four - mean)
let low = (first + second + abs(first - second)) / 2
let high = (third + fourth + abs(third - fourth)) / 2
let match = 100 * (low + high + abs(low - high)) / 2 / mean
echo "max capacitances $&one $&two $&three $&four fF"
echo "cap_match_pct = $&match"
.endc
.end
