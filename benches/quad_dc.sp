* Switching quad steering: where one tail's current goes in each LO state
* Both outputs sit at the supply through ammeters. One tail draws 100 uA,
* the other none, and one LO gate is at the supply, the other at ground.
* For each cell, each tail and each LO state the deck prints steer_pct, the
* share of the tail current that reaches the output that the switch on
* should connect.

VDD vdd 0 {vdd}
.param lop = 1 tailp = 1
BLOP lo_p 0 V = {vdd} * lop
BLON lo_n 0 V = {vdd} * (1 - lop)

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
XMIXER lo_n lo_p mixer_n mixer_p mixer_tn mixer_tp 0 switch_quad_mixer
VMIXER_N vdd mixer_n 0
VMIXER_P vdd mixer_p 0
IMIXER_TP mixer_tp 0 {100u * tailp}
IMIXER_TN mixer_tn 0 {100u * (1 - tailp)}
XMIN lo_n lo_p min_n min_p min_tn min_tp 0 switch_quad_min
VMIN_N vdd min_n 0
VMIN_P vdd min_p 0
IMIN_TP min_tp 0 {100u * tailp}
IMIN_TN min_tn 0 {100u * (1 - tailp)}
XMAX lo_n lo_p max_n max_p max_tn max_tp 0 switch_quad_max
VMAX_N vdd max_n 0
VMAX_P vdd max_p 0
IMAX_TP max_tp 0 {100u * tailp}
IMAX_TN max_tn 0 {100u * (1 - tailp)}

.control
* M1 (LO_P) and M3 (LO_N) reach OUT_P, M2 (LO_N) and M4 (LO_P) reach OUT_N
foreach state 1 0
  foreach tail 1 0
    alterparam lop = $state
    alterparam tailp = $tail
    reset
    op
    foreach quad mixer min max
      let out_p = i(v$quad{_p})
      let out_n = i(v$quad{_n})
      if $state = $tail
        let steer = 100 * out_p / (out_p + out_n)
      else
        let steer = 100 * out_n / (out_p + out_n)
      end
      echo "$quad lo_p=$state tail_p=$tail outputs $&out_p $&out_n A"
      echo "steer_pct = $&steer"
    end
  end
end
.endc
.end
