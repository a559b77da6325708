* Square-law pairs with diff_pair_cg_max left out, for the pair_dc bench
* The bench must fail on this file because one cell it places has no
* subcircuit. The other five cells match pair_square.sp.
* Each device is a B-source I = k (V(G, S) - 0.4)^2 from drain to source,
* written as a product. The ratio of the two k sets balance_pct whatever
* the gate voltage, 200 |kA - kB| / (kA + kB):
*   cs_mixer 1 : 1.0100  0.995 %, just inside the 1 % row
*   cs_min   1.0102 : 1  1.015 %, just past it, the larger device first
*   cs_max   1 : 1.0102  1.015 %, just past it, the larger device second
*   cg_mixer 1.0100 : 1  0.995 %, just inside it, the larger device first
*   cg_min   1 : 1       0

* Common-source pairs: DA DB GA GB SA SB VSS
.subckt diff_pair_cs_mixer DA DB GA GB SA SB VSS
BA DA SA I = V(GA, SA) > 0.4 ? 10m * (V(GA, SA) - 0.4) * (V(GA, SA) - 0.4) : 0
BB DB SB I = V(GB, SB) > 0.4 ? 10.1m * (V(GB, SB) - 0.4) * (V(GB, SB) - 0.4) : 0
.ends

.subckt diff_pair_cs_min DA DB GA GB SA SB VSS
BA DA SA I = V(GA, SA) > 0.4 ? 10.102m * (V(GA, SA) - 0.4) * (V(GA, SA) - 0.4) : 0
BB DB SB I = V(GB, SB) > 0.4 ? 10m * (V(GB, SB) - 0.4) * (V(GB, SB) - 0.4) : 0
.ends

.subckt diff_pair_cs_max DA DB GA GB SA SB VSS
BA DA SA I = V(GA, SA) > 0.4 ? 10m * (V(GA, SA) - 0.4) * (V(GA, SA) - 0.4) : 0
BB DB SB I = V(GB, SB) > 0.4 ? 10.102m * (V(GB, SB) - 0.4) * (V(GB, SB) - 0.4) : 0
.ends

* Common-gate pairs: DA DB G SA SB VSS
.subckt diff_pair_cg_mixer DA DB G SA SB VSS
BA DA SA I = V(G, SA) > 0.4 ? 10.1m * (V(G, SA) - 0.4) * (V(G, SA) - 0.4) : 0
BB DB SB I = V(G, SB) > 0.4 ? 10m * (V(G, SB) - 0.4) * (V(G, SB) - 0.4) : 0
.ends

.subckt diff_pair_cg_min DA DB G SA SB VSS
BA DA SA I = V(G, SA) > 0.4 ? 10m * (V(G, SA) - 0.4) * (V(G, SA) - 0.4) : 0
BB DB SB I = V(G, SB) > 0.4 ? 10m * (V(G, SB) - 0.4) * (V(G, SB) - 0.4) : 0
.ends
