* Behavioural mixer whose gain follows supply and temperature, for the spread bench
* A linear stand-in with the mixer's ports. Its linear coefficient is
* linear times the supply over 1.8 V times 1 + tempco (T - 27 C), read
* from the B-source's temper, so that a point's gain shows both its supply
* and its temperature. The supply draws 1.8 V / 900 ohm at 1.8 V and a
* current of 1 mA times 1 + current_tc (T - 27 C) besides. The output
* splits about 0.9 V behind a 20 MHz pole, and the pins are loaded as in
* mixer_poly.sp.

.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
.param linear = 6.5
.param tempco = -1e-3
.param current_tc = 2e-3
.param lo_amplitude = 0.251

* Load the pins and the supply
RRFP RF_P VSS 100
RRFN RF_N VSS 100
RLOP LO_P VSS 25
RLON LO_N VSS 25
RDD VDD VSS 900
BDD VDD VSS I = 1m * (1 + current_tc * (temper - 27))

* Commutate the RF voltage with the gain of the point
BCORE core VSS V = v(LO_P, LO_N) / lo_amplitude * linear * v(VDD, VSS) / 1.8 * (1 + tempco * (temper - 27)) * v(RF_P, RF_N)

* Split the output through the IF pole
BPLUS core_p VSS V = 0.9 + v(core, VSS) / 2
BMINUS core_n VSS V = 0.9 - v(core, VSS) / 2
RPLUS core_p IF_P 1k
CPLUS IF_P VSS 7.9577p
RMINUS core_n IF_N 1k
CMINUS IF_N VSS 7.9577p
.ends
