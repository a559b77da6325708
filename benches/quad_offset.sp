* Switching quad offset at the LO crossing
* Both LO gates sit at 0.8 V, split by a difference d = V(LO_P) - V(LO_N)
* that the deck sweeps. Both outputs sit at the supply through ammeters.
* Each quad is placed twice: once with 500 uA, the mixer's tail current,
* drawn from TAIL_P and TAIL_N tied to the supply, and once the other way
* round, so each copy measures one switch pair alone. For each cell and
* pair the deck prints offset_mv, the d in mV at which the pair's tail
* current splits equally between the two outputs. The deck finds it from
* the split at d = 0 and its slope between -1 and +1 mV, which is exact
* while the split is linear in d over the offset, as it is at the crossing
* for offsets well inside the 500 uA pair's linear range.
* M1 (LO_P) and M2 (LO_N) share TAIL_P; M3 (LO_N) and M4 (LO_P) share TAIL_N.
* M1 and M3 reach OUT_P, M2 and M4 reach OUT_N.

VDD vdd 0 {vdd}
VD d 0 0
BLOP lo_p 0 V = 0.8 + v(d) / 2
BLON lo_n 0 V = 0.8 - v(d) / 2

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
XMIXER_1 lo_n lo_p mixer_1_n mixer_1_p vdd mixer_1_t 0 switch_quad_mixer
VMIXER_1_N vdd mixer_1_n 0
VMIXER_1_P vdd mixer_1_p 0
IMIXER_1 mixer_1_t 0 500u
XMIXER_2 lo_n lo_p mixer_2_n mixer_2_p mixer_2_t vdd 0 switch_quad_mixer
VMIXER_2_N vdd mixer_2_n 0
VMIXER_2_P vdd mixer_2_p 0
IMIXER_2 mixer_2_t 0 500u
XMIN_1 lo_n lo_p min_1_n min_1_p vdd min_1_t 0 switch_quad_min
VMIN_1_N vdd min_1_n 0
VMIN_1_P vdd min_1_p 0
IMIN_1 min_1_t 0 500u
XMIN_2 lo_n lo_p min_2_n min_2_p min_2_t vdd 0 switch_quad_min
VMIN_2_N vdd min_2_n 0
VMIN_2_P vdd min_2_p 0
IMIN_2 min_2_t 0 500u
XMAX_1 lo_n lo_p max_1_n max_1_p vdd max_1_t 0 switch_quad_max
VMAX_1_N vdd max_1_n 0
VMAX_1_P vdd max_1_p 0
IMAX_1 max_1_t 0 500u
XMAX_2 lo_n lo_p max_2_n max_2_p max_2_t vdd 0 switch_quad_max
VMAX_2_N vdd max_2_n 0
VMAX_2_P vdd max_2_p 0
IMAX_2 max_2_t 0 500u

.control
* Solve at d = -1, 0 and +1 mV and step once from the centre along the slope
dc vd -1m 1m 1m
foreach copy mixer_1 mixer_2 min_1 min_2 max_1 max_2
  let split = i(v$copy{_p}) - i(v$copy{_n})
  let slope = (split[2] - split[0]) / 2m
  let centre = split[1]
  let offset = -1000 * centre / slope
  echo "$copy outputs at d = 0: $&centre A apart, slope $&slope A/V"
  echo "offset_mv = $&offset"
end
.endc
.end
