* Series RC gates that stand in for the three cells of the gate_ac bench
* Each gate branch is a resistor in series with 40 fF to VSS, so the real
* part of its impedance is the resistor alone at any frequency. Where a
* net feeds two equal branches the real part is half of one, and the bench
* doubles it back to one branch:
*   input_gate_ohm   9.99 for GA, just inside the 10 ohm row, and 10.01 for
*                    GB, just past it
*   switch_gate_ohm  24.9 for LO_P, just inside the 25 ohm row, and 25.1 for
*                    LO_N, just past it
*   quasi_gate_ohm   12 for G
* Other ports have resistive DC paths only. Inner node names differ from
* the port names in more than case, since ngspice ignores case.

* Common-source pair: DA DB GA GB SA SB VSS
.subckt diff_pair_cs_mixer DA DB GA GB SA SB VSS
RGA GA branch_a 9.99
CGA branch_a VSS 40f
RGB GB branch_b 10.01
CGB branch_b VSS 40f
RA DA SA 1k
RB DB SB 1k
.ends

* Common-gate pair: DA DB G SA SB VSS
.subckt diff_pair_cg_mixer DA DB G SA SB VSS
RGA G branch_a 12
CGA branch_a VSS 40f
RGB G branch_b 12
CGB branch_b VSS 40f
RA DA SA 1k
RB DB SB 1k
.ends

* Switch quad: LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
.subckt switch_quad_mixer LO_N LO_P OUT_N OUT_P TAIL_N TAIL_P VSS
RM1 LO_P branch_1 24.9
CM1 branch_1 VSS 40f
RM4 LO_P branch_4 24.9
CM4 branch_4 VSS 40f
RM2 LO_N branch_2 25.1
CM2 branch_2 VSS 40f
RM3 LO_N branch_3 25.1
CM3 branch_3 VSS 40f
RPP OUT_P TAIL_P 1k
RNP OUT_N TAIL_P 1k
RPN OUT_P TAIL_N 1k
RNN OUT_N TAIL_N 1k
.ends
