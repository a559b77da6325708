* Twin-net capacitance at 915 MHz
* Each cell is placed once for every port net that has a twin. In each copy
* that one net hangs on a source that carries 1 V of AC at 915 MHz, and
* every other port sits at its DC level, which is AC ground. All gates sit
* at 0 V so that no device conducts, drains and outputs at the supply,
* sources and tails at ground. The devices stay off because a conducting
* device adds gm through its gate resistance to the admittance of its
* source, which then no longer reads as a capacitance.
*
* From the admittance Y of each driven net the deck prints the net's
* capacitance Im(Y) / omega, and for each net and its twin
* twin_mismatch_pct, their difference over the mean of their sizes.

VDD vdd 0 {vdd}

* Common-source pairs: DA DB GA GB SA SB VSS
XCS_MIXER_DA cs_mixer_da vdd 0 0 0 0 0 diff_pair_cs_mixer
VCS_MIXER_DA cs_mixer_da vdd dc 0 ac 1
XCS_MIXER_DB vdd cs_mixer_db 0 0 0 0 0 diff_pair_cs_mixer
VCS_MIXER_DB cs_mixer_db vdd dc 0 ac 1
XCS_MIXER_GA vdd vdd cs_mixer_ga 0 0 0 0 diff_pair_cs_mixer
VCS_MIXER_GA cs_mixer_ga 0 dc 0 ac 1
XCS_MIXER_GB vdd vdd 0 cs_mixer_gb 0 0 0 diff_pair_cs_mixer
VCS_MIXER_GB cs_mixer_gb 0 dc 0 ac 1
XCS_MIXER_SA vdd vdd 0 0 cs_mixer_sa 0 0 diff_pair_cs_mixer
VCS_MIXER_SA cs_mixer_sa 0 dc 0 ac 1
XCS_MIXER_SB vdd vdd 0 0 0 cs_mixer_sb 0 diff_pair_cs_mixer
VCS_MIXER_SB cs_mixer_sb 0 dc 0 ac 1
XCS_MIN_DA cs_min_da vdd 0 0 0 0 0 diff_pair_cs_min
VCS_MIN_DA cs_min_da vdd dc 0 ac 1
XCS_MIN_DB vdd cs_min_db 0 0 0 0 0 diff_pair_cs_min
VCS_MIN_DB cs_min_db vdd dc 0 ac 1
XCS_MIN_GA vdd vdd cs_min_ga 0 0 0 0 diff_pair_cs_min
VCS_MIN_GA cs_min_ga 0 dc 0 ac 1
XCS_MIN_GB vdd vdd 0 cs_min_gb 0 0 0 diff_pair_cs_min
VCS_MIN_GB cs_min_gb 0 dc 0 ac 1
XCS_MIN_SA vdd vdd 0 0 cs_min_sa 0 0 diff_pair_cs_min
VCS_MIN_SA cs_min_sa 0 dc 0 ac 1
XCS_MIN_SB vdd vdd 0 0 0 cs_min_sb 0 diff_pair_cs_min
VCS_MIN_SB cs_min_sb 0 dc 0 ac 1
XCS_MAX_DA cs_max_da vdd 0 0 0 0 0 diff_pair_cs_max
VCS_MAX_DA cs_max_da vdd dc 0 ac 1
XCS_MAX_DB vdd cs_max_db 0 0 0 0 0 diff_pair_cs_max
VCS_MAX_DB cs_max_db vdd dc 0 ac 1
XCS_MAX_GA vdd vdd cs_max_ga 0 0 0 0 diff_pair_cs_max
VCS_MAX_GA cs_max_ga 0 dc 0 ac 1
XCS_MAX_GB vdd vdd 0 cs_max_gb 0 0 0 diff_pair_cs_max
VCS_MAX_GB cs_max_gb 0 dc 0 ac 1
XCS_MAX_SA vdd vdd 0 0 cs_max_sa 0 0 diff_pair_cs_max
VCS_MAX_SA cs_max_sa 0 dc 0 ac 1
XCS_MAX_SB vdd vdd 0 0 0 cs_max_sb 0 diff_pair_cs_max
VCS_MAX_SB cs_max_sb 0 dc 0 ac 1

* Common-gate pairs: DA DB G SA SB VSS
XCG_MIXER_DA cg_mixer_da vdd 0 0 0 0 diff_pair_cg_mixer
VCG_MIXER_DA cg_mixer_da vdd dc 0 ac 1
XCG_MIXER_DB vdd cg_mixer_db 0 0 0 0 diff_pair_cg_mixer
VCG_MIXER_DB cg_mixer_db vdd dc 0 ac 1
XCG_MIXER_SA vdd vdd 0 cg_mixer_sa 0 0 diff_pair_cg_mixer
VCG_MIXER_SA cg_mixer_sa 0 dc 0 ac 1
XCG_MIXER_SB vdd vdd 0 0 cg_mixer_sb 0 diff_pair_cg_mixer
VCG_MIXER_SB cg_mixer_sb 0 dc 0 ac 1
XCG_MIN_DA cg_min_da vdd 0 0 0 0 diff_pair_cg_min
VCG_MIN_DA cg_min_da vdd dc 0 ac 1
XCG_MIN_DB vdd cg_min_db 0 0 0 0 diff_pair_cg_min
VCG_MIN_DB cg_min_db vdd dc 0 ac 1
XCG_MIN_SA vdd vdd 0 cg_min_sa 0 0 diff_pair_cg_min
VCG_MIN_SA cg_min_sa 0 dc 0 ac 1
XCG_MIN_SB vdd vdd 0 0 cg_min_sb 0 diff_pair_cg_min
VCG_MIN_SB cg_min_sb 0 dc 0 ac 1
XCG_MAX_DA cg_max_da vdd 0 0 0 0 diff_pair_cg_max
VCG_MAX_DA cg_max_da vdd dc 0 ac 1
XCG_MAX_DB vdd cg_max_db 0 0 0 0 diff_pair_cg_max
VCG_MAX_DB cg_max_db vdd dc 0 ac 1
XCG_MAX_SA vdd vdd 0 cg_max_sa 0 0 diff_pair_cg_max
VCG_MAX_SA cg_max_sa 0 dc 0 ac 1
XCG_MAX_SB vdd vdd 0 0 cg_max_sb 0 diff_pair_cg_max
VCG_MAX_SB cg_max_sb 0 dc 0 ac 1

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
XQUAD_MIXER_LOP 0 quad_mixer_lop vdd vdd 0 0 0 switch_quad_mixer
VQUAD_MIXER_LOP quad_mixer_lop 0 dc 0 ac 1
XQUAD_MIXER_LON quad_mixer_lon 0 vdd vdd 0 0 0 switch_quad_mixer
VQUAD_MIXER_LON quad_mixer_lon 0 dc 0 ac 1
XQUAD_MIXER_OUTP 0 0 vdd quad_mixer_outp 0 0 0 switch_quad_mixer
VQUAD_MIXER_OUTP quad_mixer_outp vdd dc 0 ac 1
XQUAD_MIXER_OUTN 0 0 quad_mixer_outn vdd 0 0 0 switch_quad_mixer
VQUAD_MIXER_OUTN quad_mixer_outn vdd dc 0 ac 1
XQUAD_MIXER_TAILP 0 0 vdd vdd 0 quad_mixer_tailp 0 switch_quad_mixer
VQUAD_MIXER_TAILP quad_mixer_tailp 0 dc 0 ac 1
XQUAD_MIXER_TAILN 0 0 vdd vdd quad_mixer_tailn 0 0 switch_quad_mixer
VQUAD_MIXER_TAILN quad_mixer_tailn 0 dc 0 ac 1
XQUAD_MIN_LOP 0 quad_min_lop vdd vdd 0 0 0 switch_quad_min
VQUAD_MIN_LOP quad_min_lop 0 dc 0 ac 1
XQUAD_MIN_LON quad_min_lon 0 vdd vdd 0 0 0 switch_quad_min
VQUAD_MIN_LON quad_min_lon 0 dc 0 ac 1
XQUAD_MIN_OUTP 0 0 vdd quad_min_outp 0 0 0 switch_quad_min
VQUAD_MIN_OUTP quad_min_outp vdd dc 0 ac 1
XQUAD_MIN_OUTN 0 0 quad_min_outn vdd 0 0 0 switch_quad_min
VQUAD_MIN_OUTN quad_min_outn vdd dc 0 ac 1
XQUAD_MIN_TAILP 0 0 vdd vdd 0 quad_min_tailp 0 switch_quad_min
VQUAD_MIN_TAILP quad_min_tailp 0 dc 0 ac 1
XQUAD_MIN_TAILN 0 0 vdd vdd quad_min_tailn 0 0 switch_quad_min
VQUAD_MIN_TAILN quad_min_tailn 0 dc 0 ac 1
XQUAD_MAX_LOP 0 quad_max_lop vdd vdd 0 0 0 switch_quad_max
VQUAD_MAX_LOP quad_max_lop 0 dc 0 ac 1
XQUAD_MAX_LON quad_max_lon 0 vdd vdd 0 0 0 switch_quad_max
VQUAD_MAX_LON quad_max_lon 0 dc 0 ac 1
XQUAD_MAX_OUTP 0 0 vdd quad_max_outp 0 0 0 switch_quad_max
VQUAD_MAX_OUTP quad_max_outp vdd dc 0 ac 1
XQUAD_MAX_OUTN 0 0 quad_max_outn vdd 0 0 0 switch_quad_max
VQUAD_MAX_OUTN quad_max_outn vdd dc 0 ac 1
XQUAD_MAX_TAILP 0 0 vdd vdd 0 quad_max_tailp 0 switch_quad_max
VQUAD_MAX_TAILP quad_max_tailp 0 dc 0 ac 1
XQUAD_MAX_TAILN 0 0 vdd vdd quad_max_tailn 0 0 switch_quad_max
VQUAD_MAX_TAILN quad_max_tailn 0 dc 0 ac 1

.control
ac lin 1 915meg 915meg
let omega = 2 * pi * 915e6

* Compare A with B in the pairs
foreach twin cs_mixer_d cs_mixer_g cs_mixer_s cs_min_d cs_min_g cs_min_s cs_max_d cs_max_g cs_max_s cg_mixer_d cg_mixer_s cg_min_d cg_min_s cg_max_d cg_max_s
  let one = 1e15 * imag(-i(v$twin{a})) / omega
  let two = 1e15 * imag(-i(v$twin{b})) / omega
  let mismatch = 200 * abs(one - two) / (abs(one) + abs(two))
  echo "$twin capacitances A $&one fF, B $&two fF"
  echo "twin_mismatch_pct = $&mismatch"
end

* Compare P with N in the quads
foreach twin quad_mixer_lo quad_mixer_out quad_mixer_tail quad_min_lo quad_min_out quad_min_tail quad_max_lo quad_max_out quad_max_tail
  let one = 1e15 * imag(-i(v$twin{p})) / omega
  let two = 1e15 * imag(-i(v$twin{n})) / omega
  let mismatch = 200 * abs(one - two) / (abs(one) + abs(two))
  echo "$twin capacitances P $&one fF, N $&two fF"
  echo "twin_mismatch_pct = $&mismatch"
end
.endc
.end
