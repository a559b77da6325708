* Behavioural polynomial mixer for the mixer benches
* A stand-in with the mixer's ports whose figures follow from its
* coefficients in closed form. The differential RF voltage x at the pins
* passes a linear and a cubic term, is commutated by the LO voltage at the
* pins divided by its amplitude (a unit sine), and a square term of x adds to
* the output uncommutated, as a mismatched quad lets a low-frequency current
* through. The output splits about 0.9 V into IF_P and IF_N, each behind a
* pole of 1 kohm and 7.9577 pF (20 MHz). Powers are written as products,
* since ngspice-45 evaluates x**3 of a negative x as |x|^3.
*
* Each RF pin has 100 ohm to VSS and each LO pin 25 ohm, so that the
* benches' LO gives 0.251 V across the LO pins. VDD draws 2 mA at 1.8 V.

.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
.param linear = 6.5
.param square = 0.6
.param cubic = -100
.param lo_amplitude = 0.251

* Load the pins and the supply
RRFP RF_P VSS 100
RRFN RF_N VSS 100
RLOP LO_P VSS 25
RLON LO_N VSS 25
RDD VDD VSS 900

* Commutate the weakly nonlinear RF voltage and add the square term
BCORE core VSS V = v(LO_P, LO_N) / lo_amplitude * (linear * v(RF_P, RF_N) + cubic * v(RF_P, RF_N) * v(RF_P, RF_N) * v(RF_P, RF_N)) + square * v(RF_P, RF_N) * v(RF_P, RF_N)

* Split the output through the IF pole
BPLUS core_p VSS V = 0.9 + v(core, VSS) / 2
BMINUS core_n VSS V = 0.9 - v(core, VSS) / 2
RPLUS core_p IF_P 1k
CPLUS IF_P VSS 7.9577p
RMINUS core_n IF_N 1k
CMINUS IF_N VSS 7.9577p
.ends
