* Resistor pairs that stand in for the six diff pairs of the pair_dc bench
* Each side is one resistor from drain to source, so the balance follows
* from the two resistor values alone. Each gate sees 1 Gohm to VSS so that
* no node floats. The 10.1 kohm pairs sit just under the 1 % limit and the
* 10.102 kohm pairs just past it. Each value pair appears in both orders.

* Common-source pairs: DA DB GA GB SA SB VSS
.subckt diff_pair_cs_mixer DA DB GA GB SA SB VSS
RA DA SA 10k
RB DB SB 10.1k
RGA GA VSS 1G
RGB GB VSS 1G
.ends

.subckt diff_pair_cs_min DA DB GA GB SA SB VSS
RA DA SA 10.1k
RB DB SB 10k
RGA GA VSS 1G
RGB GB VSS 1G
.ends

.subckt diff_pair_cs_max DA DB GA GB SA SB VSS
RA DA SA 10k
RB DB SB 10.102k
RGA GA VSS 1G
RGB GB VSS 1G
.ends

* Common-gate pairs: DA DB G SA SB VSS
.subckt diff_pair_cg_mixer DA DB G SA SB VSS
RA DA SA 10.102k
RB DB SB 10k
RG G VSS 1G
.ends

.subckt diff_pair_cg_min DA DB G SA SB VSS
RA DA SA 10k
RB DB SB 10.1k
RG G VSS 1G
.ends

.subckt diff_pair_cg_max DA DB G SA SB VSS
RA DA SA 10.102k
RB DB SB 10k
RG G VSS 1G
.ends
