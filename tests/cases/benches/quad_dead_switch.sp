* Square-law quads with a dead switch, for the quad_offset bench
* These match quad_square.sp except that M2 of switch_quad_mixer carries
* no current, so pair 1 of that quad sends its whole tail to OUT_P at
* every d. Its split has no slope and no balance, and the bench must fail
* rather than print an offset.

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(LO_P, TAIL_P) > 0.40049 ? 5m * (V(LO_P, TAIL_P) - 0.40049) * (V(LO_P, TAIL_P) - 0.40049) : 0
BM2 OUT_N TAIL_P I = 0
BM3 OUT_P TAIL_N I = V(LO_N, TAIL_N) > 0.40051 ? 5m * (V(LO_N, TAIL_N) - 0.40051) * (V(LO_N, TAIL_N) - 0.40051) : 0
BM4 OUT_N TAIL_N I = V(LO_P, TAIL_N) > 0.4 ? 5m * (V(LO_P, TAIL_N) - 0.4) * (V(LO_P, TAIL_N) - 0.4) : 0
.ends

.subckt switch_quad_min LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(LO_P, TAIL_P) > 0.4 ? 5m * (V(LO_P, TAIL_P) - 0.4) * (V(LO_P, TAIL_P) - 0.4) : 0
BM2 OUT_N TAIL_P I = V(LO_N, TAIL_P) > 0.40049 ? 5m * (V(LO_N, TAIL_P) - 0.40049) * (V(LO_N, TAIL_P) - 0.40049) : 0
BM3 OUT_P TAIL_N I = V(LO_N, TAIL_N) > 0.4 ? 5m * (V(LO_N, TAIL_N) - 0.4) * (V(LO_N, TAIL_N) - 0.4) : 0
BM4 OUT_N TAIL_N I = V(LO_P, TAIL_N) > 0.40051 ? 5m * (V(LO_P, TAIL_N) - 0.40051) * (V(LO_P, TAIL_N) - 0.40051) : 0
.ends

.subckt switch_quad_max LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(LO_P, TAIL_P) > 0.4 ? 5m * (V(LO_P, TAIL_P) - 0.4) * (V(LO_P, TAIL_P) - 0.4) : 0
BM2 OUT_N TAIL_P I = V(LO_N, TAIL_P) > 0.4 ? 5m * (V(LO_N, TAIL_P) - 0.4) * (V(LO_N, TAIL_P) - 0.4) : 0
BM3 OUT_P TAIL_N I = V(LO_N, TAIL_N) > 0.4 ? 5m * (V(LO_N, TAIL_N) - 0.4) * (V(LO_N, TAIL_N) - 0.4) : 0
BM4 OUT_N TAIL_N I = V(LO_P, TAIL_N) > 0.4002 ? 5m * (V(LO_P, TAIL_N) - 0.4002) * (V(LO_P, TAIL_N) - 0.4002) : 0
.ends
