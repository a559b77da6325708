* Behavioural mixer with no LO-to-RF coupling, for the isolation bench
* A stand-in with the mixer's ports whose RF pins carry nothing but their
* loads, so that they rest at exactly 0 V and the isolation floor is
* exactly zero. Each RF pin has 100 ohm to VSS and each LO pin 25 ohm. The
* IF pins rest on 1 kohm to VSS.

.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N

* Load the pins and the supply
RRFP RF_P VSS 100
RRFN RF_N VSS 100
RLOP LO_P VSS 25
RLON LO_N VSS 25
RIFP IF_P VSS 1k
RIFN IF_N VSS 1k
RDD VDD VSS 900
.ends
