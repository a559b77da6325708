* Start-up stand-in of the bias: two outputs that follow the supply ramp through RC filters
* Each output is a transconductance on an RC low-pass of the supply, so its
* current is gm times the filtered supply and settles with the filter's time
* constant. IB_REF sources its current into a load to ground and IB_CASC
* sinks its current from a load to VDD, so VIB_CASC reads a negative current.
* The runner writes .param vdd and .param ramp ahead of these lines.
*
* The deck writes startup.txt after the transient and startup_live.txt after
* an operating point at the final supply, for python3 -m clarm.measure startup.

.param tau_ref = 1e-6
.param tau_casc = 0.5e-6
.param gm_ref = 10e-6
.param gm_casc = 5e-6

* Supply, ramped from 0 V in tran and at its final value in op
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* Low-pass of the supply for each output, 100 kohm into tau / 100 kohm
RREF vdd filter_ref 100k
CREF filter_ref 0 {tau_ref / 1e5}
RCASC vdd filter_casc 100k
CCASC filter_casc 0 {tau_casc / 1e5}

* Output IB_REF, sourced into 10 kohm to ground through its ammeter
GREF 0 ib_ref filter_ref 0 {gm_ref}
VIB_REF ib_ref load_ref 0
RLOAD_REF load_ref 0 10k

* Output IB_CASC, sunk from 10 kohm to VDD through its ammeter
GCASC ib_casc 0 filter_casc 0 {gm_casc}
VIB_CASC ib_casc load_casc 0
RLOAD_CASC vdd load_casc 10k

.control
set wr_singlescale
set wr_vecnames
tran 5n 200u 0 5n
wrdata startup.txt v(vdd) i(vib_ref) i(vib_casc)

* Set the op plot's scale to vdd, since wrdata writes the scale first
op
setscale vdd
wrdata startup_live.txt i(vib_ref) i(vib_casc)
.endc
.end
