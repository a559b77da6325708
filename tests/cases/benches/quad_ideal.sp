* Ideal switch quads that stand in for the three quads of the quad_dc bench
* Each switch is a B-source conductance from its output to its tail, 1 mS
* with its LO gate above 0.9 V and 1 nS below. The outputs both sit at the
* supply, so a tail's current splits as the two conductances and the switch
* on carries 1m / (1m + 1n) of it.
* M1 (LO_P) and M3 (LO_N) reach OUT_P, M2 (LO_N) and M4 (LO_P) reach OUT_N

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 1n)
BM2 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 1n)
BM3 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 1n)
BM4 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 1n)
.ends

.subckt switch_quad_min LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 1n)
BM2 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 1n)
BM3 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 1n)
BM4 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 1n)
.ends

.subckt switch_quad_max LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 1n)
BM2 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 1n)
BM3 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 1n)
BM4 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 1n)
.ends
