* Behavioural mixer with a positive common-mode leak, for the drive bench
* A linear stand-in with the mixer's ports. The LO commutates the
* differential RF voltage at the pins times linear plus the common-mode RF
* voltage, the mean of the two pins, times leak. A single-ended drive thus
* reaches the IF through both terms, and a differential drive through the
* first alone. The output splits about 0.9 V behind a 20 MHz pole, and the
* pins are loaded as in mixer_poly.sp.

.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
.param linear = 6.5
.param leak = 2
.param lo_amplitude = 0.251

* Load the pins and the supply
RRFP RF_P VSS 100
RRFN RF_N VSS 100
RLOP LO_P VSS 25
RLON LO_N VSS 25
RDD VDD VSS 900

* Commutate the differential and the common-mode RF voltage
BCORE core VSS V = v(LO_P, LO_N) / lo_amplitude * (linear * v(RF_P, RF_N) + leak * (v(RF_P, VSS) + v(RF_N, VSS)) / 2)

* Split the output through the IF pole
BPLUS core_p VSS V = 0.9 + v(core, VSS) / 2
BMINUS core_n VSS V = 0.9 - v(core, VSS) / 2
RPLUS core_p IF_P 1k
CPLUS IF_P VSS 7.9577p
RMINUS core_n IF_N 1k
CMINUS IF_N VSS 7.9577p
.ends
