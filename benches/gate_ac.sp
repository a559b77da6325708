* Gate resistance at 915 MHz of the mixer-size cells
* Each cell is placed once for every gate net. In each copy that net hangs
* on a source that holds its operating point and carries 1 V of AC at
* 915 MHz, and every other port sits at its DC level. The pairs run with
* their gates at 0.95 V (about 1 mA a device in the mixer's pair), drains at
* the supply and sources at ground. The quad runs with both LO gates at
* 0.8 V, the LO crossing, outputs at the supply and 500 uA drawn from each
* tail, which a 1 uF capacitor holds at AC ground.
*
* The deck prints the real part of 1 / Y, where Y is the admittance of the
* driven gate net. GA and GB each feed one device, so input_gate_ohm is that
* real part. LO_P and LO_N each feed two equal switches and G feeds both
* devices of the common-gate pair, so switch_gate_ohm and quasi_gate_ohm are
* twice that real part, the resistance in front of one device.

VDD vdd 0 {vdd}
VPAIRGATE pair_gate 0 0.95
VLO lo 0 0.8

* Common-source pair: DA DB GA GB SA SB VSS
XCS_MIXER_GA vdd vdd cs_mixer_ga pair_gate 0 0 0 diff_pair_cs_mixer
VCS_MIXER_GA cs_mixer_ga pair_gate dc 0 ac 1
XCS_MIXER_GB vdd vdd pair_gate cs_mixer_gb 0 0 0 diff_pair_cs_mixer
VCS_MIXER_GB cs_mixer_gb pair_gate dc 0 ac 1

* Common-gate pair: DA DB G SA SB VSS
XCG_MIXER_G vdd vdd cg_mixer_g 0 0 0 diff_pair_cg_mixer
VCG_MIXER_G cg_mixer_g pair_gate dc 0 ac 1

* Switch quad: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
XQUAD_MIXER_LOP lo quad_mixer_lop vdd vdd lop_tailn lop_tailp 0 switch_quad_mixer
VQUAD_MIXER_LOP quad_mixer_lop lo dc 0 ac 1
ILOP_TAILN lop_tailn 0 500u
ILOP_TAILP lop_tailp 0 500u
CLOP_TAILN lop_tailn 0 1u
CLOP_TAILP lop_tailp 0 1u
XQUAD_MIXER_LON quad_mixer_lon lo vdd vdd lon_tailn lon_tailp 0 switch_quad_mixer
VQUAD_MIXER_LON quad_mixer_lon lo dc 0 ac 1
ILON_TAILN lon_tailn 0 500u
ILON_TAILP lon_tailp 0 500u
CLON_TAILN lon_tailn 0 1u
CLON_TAILP lon_tailp 0 1u

.control
ac lin 1 915meg 915meg

* Read the input pair's gates, one device each
foreach gate vcs_mixer_ga vcs_mixer_gb
  let resistance = real(1 / (-i($gate)))
  echo "$gate resistance $&resistance ohm"
  echo "input_gate_ohm = $&resistance"
end

* Read the switch gates, two devices on each LO net
foreach gate vquad_mixer_lop vquad_mixer_lon
  let resistance = real(1 / (-i($gate)))
  let device = 2 * resistance
  echo "$gate resistance $&resistance ohm"
  echo "switch_gate_ohm = $&device"
end

* Read the common-gate pair's gate, two devices on G
let resistance = real(1 / (-i(vcg_mixer_g)))
let device = 2 * resistance
echo "vcg_mixer_g resistance $&resistance ohm"
echo "quasi_gate_ohm = $&device"
.endc
.end
