* Capacitors that stand in for the nine cells of the twin_ac bench
* Each port net has one capacitor to VSS, so the capacitance that the bench
* reads is that capacitor. For each twin, A against B or P against N, the
* hand value of twin_mismatch_pct is 200 |C1 - C2| / (C1 + C2):
*   1 : 1.030   2.956 %, just inside the 3 % row
*   1 : 1.031   3.053 %, just past it
* and each ratio appears with the larger net first and with it second.

* Common-source pairs: DA DB GA GB SA SB VSS
.subckt diff_pair_cs_mixer DA DB GA GB SA SB VSS
CDA DA VSS 20f
CDB DB VSS 20.6f
CGA GA VSS 30.93f
CGB GB VSS 30f
CSA SA VSS 25f
CSB SB VSS 25f
.ends

.subckt diff_pair_cs_min DA DB GA GB SA SB VSS
CDA DA VSS 10f
CDB DB VSS 10.31f
CGA GA VSS 10.3f
CGB GB VSS 10f
CSA SA VSS 12f
CSB SB VSS 12.5f
.ends

.subckt diff_pair_cs_max DA DB GA GB SA SB VSS
CDA DA VSS 103f
CDB DB VSS 100f
CGA GA VSS 400f
CGB GB VSS 412.4f
CSA SA VSS 200f
CSB SB VSS 200f
.ends

* Common-gate pairs: DA DB G SA SB VSS
.subckt diff_pair_cg_mixer DA DB G SA SB VSS
CDA DA VSS 15.465f
CDB DB VSS 15f
CG G VSS 40f
CSA SA VSS 26f
CSB SB VSS 26.78f
.ends

.subckt diff_pair_cg_min DA DB G SA SB VSS
CDA DA VSS 5f
CDB DB VSS 5f
CG G VSS 10f
CSA SA VSS 8f
CSB SB VSS 8f
.ends

.subckt diff_pair_cg_max DA DB G SA SB VSS
CDA DA VSS 100f
CDB DB VSS 110f
CG G VSS 500f
CSA SA VSS 220f
CSB SB VSS 220f
.ends

* Switch quads: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
CLOP LO_P VSS 75f
CLON LO_N VSS 77.25f
COUTP OUT_P VSS 49.485f
COUTN OUT_N VSS 48f
CTAILP TAIL_P VSS 45f
CTAILN TAIL_N VSS 45f
.ends

.subckt switch_quad_min LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
CLOP LO_P VSS 42f
CLON LO_N VSS 42f
COUTP OUT_P VSS 21f
COUTN OUT_N VSS 21.63f
CTAILP TAIL_P VSS 17.8602f
CTAILN TAIL_N VSS 17.34f
.ends

.subckt switch_quad_max LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
CLOP LO_P VSS 2000f
CLON LO_N VSS 2000f
COUTP OUT_P VSS 500f
COUTN OUT_N VSS 500f
CTAILP TAIL_P VSS 800f
CTAILN TAIL_N VSS 800f
.ends
