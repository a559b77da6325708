* LO-to-RF isolation bench of the mixer
* The LO carries 915 MHz at -2 dBm available, EMFs of 0.251 V a side behind
* 25 ohm, and the RF port is terminated in its source with the EMFs at zero,
* 25 ohm from each pin to ground. The run lasts 1.2 us with a 40 ps maximum
* step.
*
* The deck writes the RF pins into isolation.txt, and the post script
* python3 -m clarm.measure isolation prints lo_rf_db, the LO's available
* power over the 915 MHz power delivered into the two source resistors.
* Where that power lies within 10 dB of the floor beside 915 MHz, it prints
* the bound that the floor allows and lo_rf_floor_limited = 1.

.options klu

VDD vdd 0 {vdd}

* Mixer: VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* RF source, terminated
RRFP rf_p 0 25
RRFN rf_n 0 25

* LO source
VLOP lop_source 0 sin(0 0.251 915meg)
RLOP lop_source lo_p 25
VLON lon_source 0 sin(0 -0.251 915meg)
RLON lon_source lo_n 25

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n)
tran 40p 1.2u 0 40p
wrdata isolation.txt v(rf_p) v(rf_n)
.endc
.end
