* Behavioural mixer with a known LO-to-RF coupling, for the isolation bench
* A stand-in with the mixer's ports. Each LO pin's voltage drives a current
* into the RF pin of its own side, 2 mS on the P side and 1 mS on the N
* side, so that both source resistors carry power and unequally. Each RF pin
* has 100 ohm to VSS and each LO pin 25 ohm. The IF pins rest on 1 kohm to
* VSS.

.subckt mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
.param coupling_p = 2m
.param coupling_n = 1m

* Load the pins and the supply
RRFP RF_P VSS 100
RRFN RF_N VSS 100
RLOP LO_P VSS 25
RLON LO_N VSS 25
RIFP IF_P VSS 1k
RIFN IF_N VSS 1k
RDD VDD VSS 900

* Couple each LO pin into its RF pin
GCOUPLE_P VSS RF_P LO_P VSS {coupling_p}
GCOUPLE_N VSS RF_N LO_N VSS {coupling_n}
.ends
