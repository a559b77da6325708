* Plain capacitors that stand in for the three arrays of the mim_ac bench
* Each capacitor of an array is one capacitor from C<k>_TOP to BOTTOM, so
* cap_match_pct is the largest |C - mean| over the mean, in percent:
*   mixer 1000 : 1010.1 fF                0.5025 %, just past the 0.5 % row, the larger second
*   min   2019.9 : 2000 fF                0.4950 %, just inside it, the larger first
*   max   1000 : 990 : 1004 : 1006 fF     mean 1000, worst 10 below it, 1.0 %

.subckt mim_array_mixer C1_TOP C2_TOP BOTTOM VSS
C1 C1_TOP BOTTOM 1000f
C2 C2_TOP BOTTOM 1010.1f
.ends

.subckt mim_array_min C1_TOP C2_TOP BOTTOM VSS
C1 C1_TOP BOTTOM 2019.9f
C2 C2_TOP BOTTOM 2000f
.ends

.subckt mim_array_max C1_TOP C2_TOP C3_TOP C4_TOP BOTTOM VSS
C1 C1_TOP BOTTOM 1000f
C2 C2_TOP BOTTOM 990f
C3 C3_TOP BOTTOM 1004f
C4 C4_TOP BOTTOM 1006f
.ends
