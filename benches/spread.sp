* Gain spread bench of the mixer
* One RF tone at 920 MHz, -30 dBm available from the differential source,
* and the LO as in the two-tone bench, at every supply of 1.62, 1.80 and
* 1.98 V and every temperature of -40, 27 and 125 C of the run's corner.
* Each point runs 0.4 us with a 40 ps maximum step, and its spectrum is
* taken from 0.2 us to 0.4 us, which holds whole periods of every tone.
*
* Each point runs alterparam, reset, option temp, then tran. In ngspice-45
* alterparam without reset leaves the supply unchanged, and reset discards
* an earlier option temp. The deck prints the supply and its mean current
* at each point and writes spread_SUPPLY_TEMPERATURE.txt. The post script
* python3 -m clarm.measure spread prints the nine gains and
* gain_spread_db, and fails unless each point's supply is the one asked for
* and the supply currents at -40 C and 125 C differ.

.options klu

.param supply = {vdd}
VDD vdd 0 {supply}

* Mixer: VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N
XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n mixer

* RF source
VRFP rfp_source 0 sin(0 10m 920meg)
RRFP rfp_source rf_p 25
VRFN rfn_source 0 sin(0 -10m 920meg)
RRFN rfn_source rf_n 25

* LO source
VLOP lop_source 0 sin(0 0.251 915meg)
RLOP lop_source lo_p 25
VLON lon_source 0 sin(0 -0.251 915meg)
RLON lon_source lo_n 25

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) vdd#branch

* Run the nine points
foreach temperature -40 27 125
  foreach point 1.62 1.80 1.98
    alterparam supply = $point
    reset
    option temp = $temperature
    tran 40p 0.4u 0 40p
    let current = -mean(i(vdd))
    let reached = v(vdd)[length(v(vdd)) - 1]
    echo "spread point $point V $temperature C: supply $&reached V, current $&current A"
    wrdata spread_{$point}_{$temperature}.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) i(vdd)
  end
end
.endc
.end
