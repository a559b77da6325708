* Ideal diodes with pnp_array_max left out, for the pnp_dc bench
* The bench must fail on this file because one cell it places has no
* subcircuit. The other two cells match pnp_diodes.sp.

.model unit d is=1e-20 n=1

.subckt pnp_array_bias B E1 E8 VSS
D1 E1 B unit
D8 E8 B unit 8
.ends

.subckt pnp_array_min B E1 E8 VSS
D1 E1 B unit
D8 E8 B unit 7.198
.ends
