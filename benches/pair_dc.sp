* Differential pair balance at the mixer's current
* Each pair has its drains at the supply through ammeters and both sources
* at ground. A servo drives the pair's one gate voltage until the two
* devices draw 2 mA together, so each runs at about 1 mA as the mixer's
* input pair does. The smallest pairs can't carry that, and run at the
* mixer pair's current density instead (52.5 uA each). The deck prints each
* device's current and balance_pct, the difference of the two drain
* currents over their mean, once per cell.

VDD vdd 0 {vdd}

* Common-source pairs: DA DB GA GB SA SB VSS
XCS_MIXER cs_mixer_a cs_mixer_b g_cs_mixer g_cs_mixer 0 0 0 diff_pair_cs_mixer
VCS_MIXER_A vdd cs_mixer_a 0
VCS_MIXER_B vdd cs_mixer_b 0
BCS_MIXER g_cs_mixer 0 V = 0.6 + 1e5 * (2m - i(VCS_MIXER_A) - i(VCS_MIXER_B))
XCS_MIN cs_min_a cs_min_b g_cs_min g_cs_min 0 0 0 diff_pair_cs_min
VCS_MIN_A vdd cs_min_a 0
VCS_MIN_B vdd cs_min_b 0
BCS_MIN g_cs_min 0 V = 0.6 + 1e6 * (105u - i(VCS_MIN_A) - i(VCS_MIN_B))
XCS_MAX cs_max_a cs_max_b g_cs_max g_cs_max 0 0 0 diff_pair_cs_max
VCS_MAX_A vdd cs_max_a 0
VCS_MAX_B vdd cs_max_b 0
BCS_MAX g_cs_max 0 V = 0.6 + 1e5 * (2m - i(VCS_MAX_A) - i(VCS_MAX_B))

* Common-gate pairs: DA DB G SA SB VSS
XCG_MIXER cg_mixer_a cg_mixer_b g_cg_mixer 0 0 0 diff_pair_cg_mixer
VCG_MIXER_A vdd cg_mixer_a 0
VCG_MIXER_B vdd cg_mixer_b 0
BCG_MIXER g_cg_mixer 0 V = 0.6 + 1e5 * (2m - i(VCG_MIXER_A) - i(VCG_MIXER_B))
XCG_MIN cg_min_a cg_min_b g_cg_min 0 0 0 diff_pair_cg_min
VCG_MIN_A vdd cg_min_a 0
VCG_MIN_B vdd cg_min_b 0
BCG_MIN g_cg_min 0 V = 0.6 + 1e6 * (105u - i(VCG_MIN_A) - i(VCG_MIN_B))
XCG_MAX cg_max_a cg_max_b g_cg_max 0 0 0 diff_pair_cg_max
VCG_MAX_A vdd cg_max_a 0
VCG_MAX_B vdd cg_max_b 0
BCG_MAX g_cg_max 0 V = 0.6 + 1e5 * (2m - i(VCG_MAX_A) - i(VCG_MAX_B))

.control
op
foreach pair cs_mixer cs_min cs_max cg_mixer cg_min cg_max
  let current_a = i(v$pair{_a})
  let current_b = i(v$pair{_b})
  let gate = v(g_$pair)
  let balance = 200 * abs(current_a - current_b) / abs(current_a + current_b)
  echo "$pair gate $&gate V, drain currents $&current_a $&current_b A"
  echo "balance_pct = $&balance"
end
.endc
.end
