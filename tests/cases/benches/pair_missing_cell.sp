* Resistor pairs with diff_pair_cg_max left out, for the pair_dc bench
* The bench must fail on this file because one cell it places has no
* subcircuit. The other five cells match pair_resistors.sp.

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
RB DB SB 10.2k
RGA GA VSS 1G
RGB GB VSS 1G
.ends

* Common-gate pairs: DA DB G SA SB VSS
.subckt diff_pair_cg_mixer DA DB G SA SB VSS
RA DA SA 10.2k
RB DB SB 10k
RG G VSS 1G
.ends

.subckt diff_pair_cg_min DA DB G SA SB VSS
RA DA SA 10k
RB DB SB 10.1k
RG G VSS 1G
.ends
