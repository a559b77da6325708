* Plain capacitors with mim_array_max left out, for the mim_ac bench
* The bench must fail on this file because one cell it places has no
* subcircuit. The other two cells match mim_plain.sp.

.subckt mim_array_mixer C1_TOP C2_TOP BOTTOM VSS
C1 C1_TOP BOTTOM 1000f
C2 C2_TOP BOTTOM 1010.1f
.ends

.subckt mim_array_min C1_TOP C2_TOP BOTTOM VSS
C1 C1_TOP BOTTOM 2019.9f
C2 C2_TOP BOTTOM 2000f
.ends
