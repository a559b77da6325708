* Stand-in of the bias loop, two ideal poles and a loop gain of 1000
* The cell bias holds a loop of ideal elements through node G, closed by
* two DRIVE fingers whose drains are on G, as the bias block's are:
*
* | Stage | Element | Gain at DC | Pole |
* | --- | --- | --- | --- |
* | G to Y | 1 mS into 200 kohm and CFIRST | 200 | 1 kHz |
* | Y to Z | 1 mS into 10 kohm | 10 | none |
* | Z to G | two fingers of 50 uS and 20 kohm, against RGATE of 10 kohm and CGATE | 0.1 mS times 5 kohm, 0.5 | 2 MHz |
*
* The loop gain is 1000, 60 dB, with poles at 1 kHz and 2 MHz. Its unity
* frequency fu solves (1 + fu^2 / 1 kHz^2) (1 + fu^2 / 2 MHz^2) = 1000^2,
* 910.18 kHz, and its phase margin is 180 - atan(fu / 1 kHz) - atan(fu /
* 2 MHz), 65.59 deg. G's own side is RGATE and CGATE alone, a pole at 1 MHz,
* which lags atan(fu / 1 MHz), 42.31 deg, at fu. DRIVE's side is 10 kohm,
* as much as G's, so a probe that injects a current alone would read twice the
* DC gain.
* The dummy finger has its drain and source on G and carries no current.

.param gm_first = 1e-3
.param r_first = 200e3
.param gm_second = 1e-3
.param r_second = 10e3
.param gm_finger = 50e-6
.param r_finger = 20e3
.param r_gate = 10e3
* Write out two pi, since ngspice's .param knows no pi here
.param two_pi = 6.283185307179586
.param c_first = {1 / (two_pi * r_first * 1e3)}
.param c_gate = {1 / (two_pi * r_gate * 1e6)}

* Finger of the drive, a transconductance from drain to source and its output resistance
.subckt transconductor drain gate source body
GCHANNEL drain source gate source {gm_finger}
ROUTPUT drain source {r_finger}
.ends transconductor

.subckt bias VDD VSS
* Gate node, on a resistor and a capacitor
RGATE VDD G {r_gate}
CGATE G VSS {c_gate}
* First stage, into Y about a reference of 0.9 V
VREFERENCE REFERENCE VSS 0.9
GFIRST VSS Y G REFERENCE {gm_first}
RFIRST Y VSS {r_first}
CFIRST Y VSS {c_first}
* Second stage, into Z
GSECOND VSS Z Y VSS {gm_second}
RSECOND Z VSS {r_second}
* Drive, pulling on G, and its dummy
XDRIVE_0_0 G Z VSS VSS transconductor
XDUMMY_DRIVE_0_1 G VSS G VSS transconductor
XDRIVE_1_0 G Z VSS VSS transconductor
.ends bias

VDD vdd 0 1.8
XDUT vdd 0 bias
