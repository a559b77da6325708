* Behavioural stand-in of a Gm stage for the study's deck
* Each path's drawn current is a polynomial of its own gate, so every
* figure of the stage deck has a closed form (tests/test_gm_study.py).
* Input path of side P: G1 vg + A1 vg^2 + C1 vg^3 with vg = v(GATE_P).
* Quasi path of side P: G3 vf + A3 vf^2 with vf = -v(FGATE_P), and
* FGATE_P on the opposite pin. A 1 kohm resistor from each input drain
* to VSS gives the only noise of the cell besides the 25 ohm sources.

.param g1 = 2m
.param g3 = 1.8m
.param a1 = 40m
.param a3 = -30m
.param c1 = -0.5

.subckt gm_stage VDD VSS RF_P RF_N IN_P IN_N QD_P QD_N
EGATE_P GATE_P VSS RF_P VSS 1
EGATE_N GATE_N VSS RF_N VSS 1
EFGATE_P FGATE_P VSS RF_N VSS 1
EFGATE_N FGATE_N VSS RF_P VSS 1
BINPUT_P IN_P VSS I = g1 * v(GATE_P) + a1 * v(GATE_P) * v(GATE_P) + c1 * v(GATE_P) * v(GATE_P) * v(GATE_P)
BINPUT_N IN_N VSS I = g1 * v(GATE_N) + a1 * v(GATE_N) * v(GATE_N) + c1 * v(GATE_N) * v(GATE_N) * v(GATE_N)
BQUASI_P QD_P VSS I = -g3 * v(FGATE_P) + a3 * v(FGATE_P) * v(FGATE_P)
BQUASI_N QD_N VSS I = -g3 * v(FGATE_N) + a3 * v(FGATE_N) * v(FGATE_N)
RNOISE_P IN_P VSS 1k
RNOISE_N IN_N VSS 1k
RSOURCE_P SRC_P VSS 1
.ends gm_stage
