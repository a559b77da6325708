* Differential pair balance: DC drain currents at equal gate voltages
* Each pair has its drains at the supply through ammeters, both gates at
* 0.7 V and both sources at ground. The deck prints balance_pct, the
* difference of the two drain currents over their mean, once per cell.

VDD vdd 0 {vdd}
VG gate 0 0.7

* Common-source pairs: DA DB GA GB SA SB VSS
XCS_MIXER cs_mixer_a cs_mixer_b gate gate 0 0 0 diff_pair_cs_mixer
VCS_MIXER_A vdd cs_mixer_a 0
VCS_MIXER_B vdd cs_mixer_b 0
XCS_MIN cs_min_a cs_min_b gate gate 0 0 0 diff_pair_cs_min
VCS_MIN_A vdd cs_min_a 0
VCS_MIN_B vdd cs_min_b 0
XCS_MAX cs_max_a cs_max_b gate gate 0 0 0 diff_pair_cs_max
VCS_MAX_A vdd cs_max_a 0
VCS_MAX_B vdd cs_max_b 0

* Common-gate pairs: DA DB G SA SB VSS
XCG_MIXER cg_mixer_a cg_mixer_b gate 0 0 0 diff_pair_cg_mixer
VCG_MIXER_A vdd cg_mixer_a 0
VCG_MIXER_B vdd cg_mixer_b 0
XCG_MIN cg_min_a cg_min_b gate 0 0 0 diff_pair_cg_min
VCG_MIN_A vdd cg_min_a 0
VCG_MIN_B vdd cg_min_b 0
XCG_MAX cg_max_a cg_max_b gate 0 0 0 diff_pair_cg_max
VCG_MAX_A vdd cg_max_a 0
VCG_MAX_B vdd cg_max_b 0

.control
op
foreach pair cs_mixer cs_min cs_max cg_mixer cg_min cg_max
  let current_a = i(v$pair{_a})
  let current_b = i(v$pair{_b})
  let balance = 200 * abs(current_a - current_b) / abs(current_a + current_b)
  echo "$pair drain currents $&current_a $&current_b A"
  echo "balance_pct = $&balance"
end
.endc
.end
