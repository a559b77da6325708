* Mirror ratio at the blocks' currents
* Each cascoded mirror has its reference output REF and every output OUTn
* held at one voltage through ammeters, and its cascode gate GC at a fixed
* bias. A servo drives the mirror gate G until REF carries the reference
* current: 10 uA in the bias's pfet mirror, 100 uA in the mixer's nfet
* sinks, and the same current for each square of W/L in the smallest and
* largest cells. Each plain mirror has its reference diode-connected, G tied
* to DREF, and fed from a current source of 10 uA in both bias cells and of
* the same current for each square of W/L in the smallest and largest cells
* of each polarity. A follower holds every output Dn at the reference's
* drain voltage, which keeps it saturated, since VDS equals VGS. The deck prints
* each output's current over ratio times the reference current, and
* ratio_error_pct, the largest difference of that quotient from 1, once per
* cell. Outputs at the reference's voltage leave only the layout's own
* wiring drops to the figure.
* cascoded nfet mirrors: DREF D1 .. G GC REF OUT1 .. VSS, outputs at 1.5 V, GC at 1.5 V
* cascoded pfet mirrors: the same and VDD, outputs at 0.7 V, GC at 0 V, which
* keeps the mirror devices out of triode at 1.62 V
* plain nfet mirrors: DREF D1 .. G VSS, and plain pfet mirrors the same and VDD

VDD vdd 0 {vdd}
VNOUT nout 0 1.5
VNCAS ncas 0 1.5
VPOUT pout 0 0.7
VPCAS pcas 0 0

* nfet mirror of the mixer's sinks, outputs 8 and 8
XN_MIXER n_mixer_dref n_mixer_d1 n_mixer_d2 n_mixer_g ncas n_mixer_ref n_mixer_out1 n_mixer_out2 0 cascode_mirror_n_mixer
VN_MIXER_REF nout n_mixer_ref 0
VN_MIXER_OUT1 nout n_mixer_out1 0
VN_MIXER_OUT2 nout n_mixer_out2 0
BN_MIXER n_mixer_g 0 V = 0.6 + 1e5 * (100u - i(VN_MIXER_REF))

* nfet mirror at the generator's smallest size, output 1
XN_MIN n_min_dref n_min_d1 n_min_g ncas n_min_ref n_min_out1 0 cascode_mirror_n_min
VN_MIN_REF nout n_min_ref 0
VN_MIN_OUT1 nout n_min_out1 0
BN_MIN n_min_g 0 V = 0.6 + 1e6 * (28u - i(VN_MIN_REF))

* nfet mirror at the generator's largest size, outputs 8, 8 and 8
XN_MAX n_max_dref n_max_d1 n_max_d2 n_max_d3 n_max_g ncas n_max_ref n_max_out1 n_max_out2 n_max_out3 0 cascode_mirror_n_max
VN_MAX_REF nout n_max_ref 0
VN_MAX_OUT1 nout n_max_out1 0
VN_MAX_OUT2 nout n_max_out2 0
VN_MAX_OUT3 nout n_max_out3 0
BN_MAX n_max_g 0 V = 0.6 + 1e5 * (200u - i(VN_MAX_REF))

* pfet mirror of the bias, outputs 1 and 2
XP_BIAS p_bias_dref p_bias_d1 p_bias_d2 p_bias_g pcas p_bias_ref p_bias_out1 p_bias_out2 0 vdd cascode_mirror_p_bias
VP_BIAS_REF p_bias_ref pout 0
VP_BIAS_OUT1 p_bias_out1 pout 0
VP_BIAS_OUT2 p_bias_out2 pout 0
BP_BIAS p_bias_g 0 V = v(vdd) - 0.6 - 1e6 * (10u - i(VP_BIAS_REF))

* pfet mirror at the generator's smallest size, output 1
XP_MIN p_min_dref p_min_d1 p_min_g pcas p_min_ref p_min_out1 0 vdd cascode_mirror_p_min
VP_MIN_REF p_min_ref pout 0
VP_MIN_OUT1 p_min_out1 pout 0
BP_MIN p_min_g 0 V = v(vdd) - 0.6 - 1e6 * (7u - i(VP_MIN_REF))

* pfet mirror at the generator's largest size, outputs 8, 8 and 8
XP_MAX p_max_dref p_max_d1 p_max_d2 p_max_d3 p_max_g pcas p_max_ref p_max_out1 p_max_out2 p_max_out3 0 vdd cascode_mirror_p_max
VP_MAX_REF p_max_ref pout 0
VP_MAX_OUT1 p_max_out1 pout 0
VP_MAX_OUT2 p_max_out2 pout 0
VP_MAX_OUT3 p_max_out3 pout 0
BP_MAX p_max_g 0 V = v(vdd) - 0.6 - 1e5 * (50u - i(VP_MAX_REF))

* plain nfet mirror of the bias, outputs 1 and 6
XPLAIN_N_BIAS plain_n_bias_dref plain_n_bias_d1 plain_n_bias_d2 plain_n_bias_dref 0 mirror_n_bias
IPLAIN_N_BIAS 0 plain_n_bias_feed 10u
VPLAIN_N_BIAS_REF plain_n_bias_feed plain_n_bias_dref 0
EPLAIN_N_BIAS plain_n_bias_out 0 plain_n_bias_dref 0 1
VPLAIN_N_BIAS_OUT1 plain_n_bias_out plain_n_bias_d1 0
VPLAIN_N_BIAS_OUT2 plain_n_bias_out plain_n_bias_d2 0

* plain nfet mirror at the generator's smallest size, output 1
XPLAIN_N_MIN plain_n_min_dref plain_n_min_d1 plain_n_min_dref 0 mirror_n_min
IPLAIN_N_MIN 0 plain_n_min_feed 28u
VPLAIN_N_MIN_REF plain_n_min_feed plain_n_min_dref 0
EPLAIN_N_MIN plain_n_min_out 0 plain_n_min_dref 0 1
VPLAIN_N_MIN_OUT1 plain_n_min_out plain_n_min_d1 0

* plain nfet mirror at the generator's largest size, outputs 8, 8 and 8
XPLAIN_N_MAX plain_n_max_dref plain_n_max_d1 plain_n_max_d2 plain_n_max_d3 plain_n_max_dref 0 mirror_n_max
IPLAIN_N_MAX 0 plain_n_max_feed 25u
VPLAIN_N_MAX_REF plain_n_max_feed plain_n_max_dref 0
EPLAIN_N_MAX plain_n_max_out 0 plain_n_max_dref 0 1
VPLAIN_N_MAX_OUT1 plain_n_max_out plain_n_max_d1 0
VPLAIN_N_MAX_OUT2 plain_n_max_out plain_n_max_d2 0
VPLAIN_N_MAX_OUT3 plain_n_max_out plain_n_max_d3 0

* plain pfet mirror of the bias, output 6
XPLAIN_P_BIAS plain_p_bias_dref plain_p_bias_d1 plain_p_bias_dref 0 vdd mirror_p_bias
IPLAIN_P_BIAS plain_p_bias_feed 0 10u
VPLAIN_P_BIAS_REF plain_p_bias_dref plain_p_bias_feed 0
EPLAIN_P_BIAS plain_p_bias_out 0 plain_p_bias_dref 0 1
VPLAIN_P_BIAS_OUT1 plain_p_bias_d1 plain_p_bias_out 0

* plain pfet mirror at the generator's smallest size, output 1
XPLAIN_P_MIN plain_p_min_dref plain_p_min_d1 plain_p_min_dref 0 vdd mirror_p_min
IPLAIN_P_MIN plain_p_min_feed 0 7u
VPLAIN_P_MIN_REF plain_p_min_dref plain_p_min_feed 0
EPLAIN_P_MIN plain_p_min_out 0 plain_p_min_dref 0 1
VPLAIN_P_MIN_OUT1 plain_p_min_d1 plain_p_min_out 0

* plain pfet mirror at the generator's largest size, outputs 8, 8 and 8
XPLAIN_P_MAX plain_p_max_dref plain_p_max_d1 plain_p_max_d2 plain_p_max_d3 plain_p_max_dref 0 vdd mirror_p_max
IPLAIN_P_MAX plain_p_max_feed 0 6.25u
VPLAIN_P_MAX_REF plain_p_max_dref plain_p_max_feed 0
EPLAIN_P_MAX plain_p_max_out 0 plain_p_max_dref 0 1
VPLAIN_P_MAX_OUT1 plain_p_max_d1 plain_p_max_out 0
VPLAIN_P_MAX_OUT2 plain_p_max_d2 plain_p_max_out 0
VPLAIN_P_MAX_OUT3 plain_p_max_d3 plain_p_max_out 0

.control
op

* n_mixer
let reference = i(vn_mixer_ref)
let worst = 0
let quotient = i(vn_mixer_out1) / (8 * reference)
echo "n_mixer out1 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vn_mixer_out2) / (8 * reference)
echo "n_mixer out2 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(n_mixer_g)
echo "n_mixer gate $&gate V"
echo "ratio_error_pct = $&error"

* n_min
let reference = i(vn_min_ref)
let worst = 0
let quotient = i(vn_min_out1) / (1 * reference)
echo "n_min out1 $&quotient of 1 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(n_min_g)
echo "n_min gate $&gate V"
echo "ratio_error_pct = $&error"

* n_max
let reference = i(vn_max_ref)
let worst = 0
let quotient = i(vn_max_out1) / (8 * reference)
echo "n_max out1 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vn_max_out2) / (8 * reference)
echo "n_max out2 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vn_max_out3) / (8 * reference)
echo "n_max out3 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(n_max_g)
echo "n_max gate $&gate V"
echo "ratio_error_pct = $&error"

* p_bias
let reference = i(vp_bias_ref)
let worst = 0
let quotient = i(vp_bias_out1) / (1 * reference)
echo "p_bias out1 $&quotient of 1 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vp_bias_out2) / (2 * reference)
echo "p_bias out2 $&quotient of 2 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(p_bias_g)
echo "p_bias gate $&gate V"
echo "ratio_error_pct = $&error"

* p_min
let reference = i(vp_min_ref)
let worst = 0
let quotient = i(vp_min_out1) / (1 * reference)
echo "p_min out1 $&quotient of 1 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(p_min_g)
echo "p_min gate $&gate V"
echo "ratio_error_pct = $&error"

* p_max
let reference = i(vp_max_ref)
let worst = 0
let quotient = i(vp_max_out1) / (8 * reference)
echo "p_max out1 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vp_max_out2) / (8 * reference)
echo "p_max out2 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vp_max_out3) / (8 * reference)
echo "p_max out3 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(p_max_g)
echo "p_max gate $&gate V"
echo "ratio_error_pct = $&error"

* plain_n_bias
let reference = i(vplain_n_bias_ref)
let worst = 0
let quotient = i(vplain_n_bias_out1) / (1 * reference)
echo "plain_n_bias out1 $&quotient of 1 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vplain_n_bias_out2) / (6 * reference)
echo "plain_n_bias out2 $&quotient of 6 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(plain_n_bias_dref)
echo "plain_n_bias gate $&gate V"
echo "ratio_error_pct = $&error"

* plain_n_min
let reference = i(vplain_n_min_ref)
let worst = 0
let quotient = i(vplain_n_min_out1) / (1 * reference)
echo "plain_n_min out1 $&quotient of 1 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(plain_n_min_dref)
echo "plain_n_min gate $&gate V"
echo "ratio_error_pct = $&error"

* plain_n_max
let reference = i(vplain_n_max_ref)
let worst = 0
let quotient = i(vplain_n_max_out1) / (8 * reference)
echo "plain_n_max out1 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vplain_n_max_out2) / (8 * reference)
echo "plain_n_max out2 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vplain_n_max_out3) / (8 * reference)
echo "plain_n_max out3 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(plain_n_max_dref)
echo "plain_n_max gate $&gate V"
echo "ratio_error_pct = $&error"

* plain_p_bias
let reference = i(vplain_p_bias_ref)
let worst = 0
let quotient = i(vplain_p_bias_out1) / (6 * reference)
echo "plain_p_bias out1 $&quotient of 6 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(plain_p_bias_dref)
echo "plain_p_bias gate $&gate V"
echo "ratio_error_pct = $&error"

* plain_p_min
let reference = i(vplain_p_min_ref)
let worst = 0
let quotient = i(vplain_p_min_out1) / (1 * reference)
echo "plain_p_min out1 $&quotient of 1 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(plain_p_min_dref)
echo "plain_p_min gate $&gate V"
echo "ratio_error_pct = $&error"

* plain_p_max
let reference = i(vplain_p_max_ref)
let worst = 0
let quotient = i(vplain_p_max_out1) / (8 * reference)
echo "plain_p_max out1 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vplain_p_max_out2) / (8 * reference)
echo "plain_p_max out2 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let quotient = i(vplain_p_max_out3) / (8 * reference)
echo "plain_p_max out3 $&quotient of 8 times $&reference A"
if abs(quotient - 1) > worst
  let worst = abs(quotient - 1)
end
let error = 100 * worst
let gate = v(plain_p_max_dref)
echo "plain_p_max gate $&gate V"
echo "ratio_error_pct = $&error"

.endc
.end
