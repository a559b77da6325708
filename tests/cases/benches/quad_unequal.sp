* Unequal switch quads that stand in for the three quads of the quad_dc bench
* Each switch is a B-source conductance of 1 mS with its LO gate above 0.9 V.
* Below it, M1 to M4 keep 10, 10.2, 30 and 40 uS, so each LO state and tail
* gives its own figure and a state change that does not take shows up.
* M2 on against M1 off gives 99.010 %, just inside the 99 % row, and M1 on
* against M2 off gives 98.990 %, just past it.
* M1 (LO_P) and M3 (LO_N) reach OUT_P, M2 (LO_N) and M4 (LO_P) reach OUT_N

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 10u)
BM2 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 10.2u)
BM3 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 30u)
BM4 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 40u)
.ends

.subckt switch_quad_min LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 10u)
BM2 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 10.2u)
BM3 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 30u)
BM4 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 40u)
.ends

.subckt switch_quad_max LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
BM1 OUT_P TAIL_P I = V(OUT_P, TAIL_P) * (V(LO_P) > 0.9 ? 1m : 10u)
BM2 OUT_N TAIL_P I = V(OUT_N, TAIL_P) * (V(LO_N) > 0.9 ? 1m : 10.2u)
BM3 OUT_P TAIL_N I = V(OUT_P, TAIL_N) * (V(LO_N) > 0.9 ? 1m : 30u)
BM4 OUT_N TAIL_N I = V(OUT_N, TAIL_N) * (V(LO_P) > 0.9 ? 1m : 40u)
.ends

