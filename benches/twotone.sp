* Two-tone bench of the mixer
* The RF port carries two tones at 920 and 921 MHz, each -30 dBm available
* from a differential 50 ohm source, that is two EMFs of opposite sign of
* 10 mV each behind 25 ohm. The LO port carries 915 MHz at -2 dBm available,
* EMFs of 0.251 V a side behind 25 ohm. Both ports are AC-coupled on chip,
* so the sources hold no DC. The run lasts 1.2 us with a 40 ps maximum step.
*
* The deck writes the IF and RF pins and the supply current into
* twotone.txt, and the post script python3 -m clarm.measure twotone prints
* gain_db, iip3_dbm, iip2_dbm, idd_ma, floor_dbc and the floor flags.

.options klu

VDD vdd 0 {vdd}

* Mixer: VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* RF source, two tones in series on each side
VRFP_920 rfp_920 0 sin(0 10m 920meg)
VRFP_921 rfp_source rfp_920 sin(0 10m 921meg)
RRFP rfp_source rf_p 25
VRFN_920 rfn_920 0 sin(0 -10m 920meg)
VRFN_921 rfn_source rfn_920 sin(0 -10m 921meg)
RRFN rfn_source rf_n 25

* LO source
VLOP lop_source 0 sin(0 0.251 915meg)
RLOP lop_source lo_p 25
VLON lon_source 0 sin(0 -0.251 915meg)
RLON lon_source lo_n 25

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n) vdd#branch
tran 40p 1.2u 0 40p
wrdata twotone.txt v(if_p) v(if_n) v(rf_p) v(rf_n) i(vdd)
.endc
.end
