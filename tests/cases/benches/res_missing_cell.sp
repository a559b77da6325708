* Plain resistors with res_array_max left out, for the res_dc bench
* The bench must fail on this file because one cell it places has no
* subcircuit. The other three cells match res_plain.sp.
* Each resistor of an array is one resistor from R<k>_A to R<k>_B, so
* res_match_pct is the largest |R - mean| over the mean, in percent:
*   mixer 1000 : 1004.01                 0.2001 %, just past the 0.2 % row, the larger second
*   bias  5020 : 5000                    0.1996 %, just inside it, the larger first
*   min   2008.1 : 2000                  0.2021 %, just past it, the larger first

.subckt res_array_mixer R1_A R1_B R2_A R2_B VSS
R1 R1_A R1_B 1000
R2 R2_A R2_B 1004.01
.ends

.subckt res_array_bias R1_A R1_B R2_A R2_B VSS
R1 R1_A R1_B 5020
R2 R2_A R2_B 5000
.ends

.subckt res_array_min R1_A R1_B R2_A R2_B VSS
R1 R1_A R1_B 2008.1
R2 R2_A R2_B 2000
.ends

