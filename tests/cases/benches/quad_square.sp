* Square-law quads that stand in for the three quads of the quad_offset bench
* Each switch is a B-source I = 5m (V(gate, tail) - vt)^2 from output to
* tail, written as a product, and off below its threshold. With equal
* factors a pair splits its tail equally where its two gate overdrives are
* equal, so offset_mv is vt1 - vt2 for pair 1 (M1 on LO_P, M2 on LO_N) and
* vt4 - vt3 for pair 2 (M3 on LO_N, M4 on LO_P), in mV:
*   mixer pair 1  +0.49, just inside the 0.5 mV row
*   mixer pair 2  -0.51, just past it on the negative side
*   min pair 1    -0.49, just inside it on the negative side
*   min pair 2    +0.51, just past it
*   max pair 1     0
*   max pair 2    +0.2
* M1 and M3 reach OUT_P, M2 and M4 reach OUT_N.

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(LO_P, TAIL_P) > 0.40049 ? 5m * (V(LO_P, TAIL_P) - 0.40049) * (V(LO_P, TAIL_P) - 0.40049) : 0
BM2 OUT_N TAIL_P I = V(LO_N, TAIL_P) > 0.4 ? 5m * (V(LO_N, TAIL_P) - 0.4) * (V(LO_N, TAIL_P) - 0.4) : 0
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
