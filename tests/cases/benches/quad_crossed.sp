* Switch quads with crossed outputs, for the quad_dc bench
* These match quad_ideal.sp except that M1 and M3 reach OUT_N and M2 and M4
* reach OUT_P. A bench that names the right output prints only the off
* share, 1n / (1m + 1n), in every state.

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 1n)
BM2 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 1n)
BM3 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 1n)
BM4 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 1n)
.ends

.subckt switch_quad_min LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 1n)
BM2 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 1n)
BM3 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 1n)
BM4 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 1n)
.ends

.subckt switch_quad_max LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 1n)
BM2 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 1n)
BM3 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 1n)
BM4 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 1n)
.ends
