* Ideal diodes in place of the PNP arrays, for the pnp_dc bench
* Each emitter is one diode from E to B, E1 of area 1 and E8 of area A, with
* the saturation current small enough that the 1 in the diode law stays
* below 1e-9 of the current at 125 C. So VEB = (kT/q) ln(I / (Is area))
* and dvbe_ratio = ln A, whatever the temperature:
*   min   A = 7.198          1.97380, just past the low end of 1.975
*   bias  A = 8              2.07944, inside the band
*   max   A = 8.882          2.18403, just past the high end of 2.183

.model unit d is=1e-20 n=1

.subckt pnp_array_bias B E1 E8 VSS
D1 E1 B unit
D8 E8 B unit 8
.ends

.subckt pnp_array_min B E1 E8 VSS
D1 E1 B unit
D8 E8 B unit 7.198
.ends

.subckt pnp_array_max B E1 E8 VSS
D1 E1 B unit
D8 E8 B unit 8.882
.ends
