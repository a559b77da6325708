* Single-ended drive bench of the mixer
* One RF tone at 920 MHz, -30 dBm available, drives the mixer twice in one
* run. First the source is differential, EMFs of 10 mV and -10 mV each
* behind 25 ohm. Then it is single-ended, one EMF of 20 mV behind 50 ohm on
* RF_P, with RF_N returned to ground through 50 ohm. Both have the same
* available power. The LO is as in the two-tone bench, and each run lasts
* 1.2 us with a 40 ps maximum step.
*
* The deck writes drive_diff.txt and drive_se.txt, and the post script
* python3 -m clarm.measure drive prints gain_diff_db and gain_se_db, each
* the IF amplitude at 5 MHz over the EMF amplitude, and se_penalty_db, their
* difference.

.options klu

VDD vdd 0 {vdd}

* Mixer: VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* RF source, differential to begin with
.param rfp_emf = 10m
.param rfn_emf = -10m
.param rfp_ohm = 25
.param rfn_ohm = 25
VRFP rfp_source 0 sin(0 {rfp_emf} 920meg)
RRFP rfp_source rf_p {rfp_ohm}
VRFN rfn_source 0 sin(0 {rfn_emf} 920meg)
RRFN rfn_source rf_n {rfn_ohm}

* LO source
VLOP lop_source 0 sin(0 0.251 915meg)
RLOP lop_source lo_p 25
VLON lon_source 0 sin(0 -0.251 915meg)
RLON lon_source lo_n 25

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* Run the differential drive
tran 40p 1.2u 0 40p
wrdata drive_diff.txt v(if_p) v(if_n) v(rf_p) v(rf_n)

* Run the single-ended drive; reset makes the new values reach the sources
alterparam rfp_emf = 20m
alterparam rfn_emf = 0
alterparam rfp_ohm = 50
alterparam rfn_ohm = 50
reset
tran 40p 1.2u 0 40p
wrdata drive_se.txt v(if_p) v(if_n) v(rf_p) v(rf_n)
.endc
.end
