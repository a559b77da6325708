# Bias loop stability

You read here how stable the bias block's amplifier loop is on the
schematic, and how to measure it again. The loop runs through the sources'
gate G. G sets the branch currents into the PNP emitter EA and, through the
PTAT resistor, into RB. The first stage, an nfet lvt pair on RB and EA with
an lvt pfet load, drives node Y, which the compensation MiM ties to VDD. The
pfet STAGE turns Y into a current into the nfet diode Z, and the mirror
device DRIVE pulls that current out of G against the pfet diode GATE_DIODE.
No row of the specification holds this loop, so the study runs outside CI,
as the crossings do.

## Running the study

```
python3 -m clarm.study.bias_loop [--workers N] [--runs build/bias_loop]
```

The command renders the block from `sizing/bias.yaml` and the template as
`make netlists` does, loads the outputs as `benches/bias_dc.sp` does, and
breaks the loop in its own copy of the netlist text. It moves the drain of
every DRIVE finger from G to a new node LOOP_RETURN and puts Tian's probe
between the two:

| Element | Nodes | DC | First AC run | Second AC run |
| --- | --- | --- | --- | --- |
| VPROBE | LOOP_RETURN to G | 0 V | 1 V | 0 |
| IPROBE | from VSS into G | 0 A | 0 | 1 A |

At DC VPROBE is a wire and IPROBE carries nothing, so the operating point is
the unbroken block's. The command checks this on every point against an op
of the unbroken netlist. The two AC runs give the voltage and the current
return ratios, and Middlebrook's formula combines them into the loop gain,
which holds although G's side is a diode and DRIVE's side a drain. If the
template no longer holds DRIVE lines with their drain on G, the command
stops with a one-line error.

It runs the three corners of `signoff/bias.limits.toml` and the six
crossings of `clarm.study.bias_crossings`, one ngspice run of one thread
a worker, and writes `clarm/analysis/data/bias_loop.csv`, which names the
netlist it ran by its SHA-256. It runs three workers unless you give
--workers.

## Results

These figures come from `python3 -m clarm.study.bias_loop --workers 2` on
the commit that doubled the compensation MiM to 56 um (issue 26), in 11 s
of wall time.

| Point | Devices | Resistors | Supply | Temperature | DC loop gain | Unity frequency | Phase margin | Pole of G | Lag of G at unity |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | typical | 1.8 V | 27 C | 26.5 dB | 1.13 MHz | 70.1 deg | 5.17 MHz | 12.3 deg |
| ss_hot_low | ss | high | 1.62 V | 125 C | 26.9 dB | 0.99 MHz | 71.3 deg | 4.88 MHz | 11.5 deg |
| ff_cold_high | ff | low | 1.98 V | -40 C | 25.3 dB | 1.22 MHz | 70.6 deg | 5.56 MHz | 12.3 deg |
| slow_cold | ss | high | 1.62 V | -40 C | 25.3 dB | 0.85 MHz | 73.7 deg | 4.61 MHz | 10.5 deg |
| fast_hot | ff | low | 1.62 V | 125 C | 25.3 dB | 1.37 MHz | 69.0 deg | 5.75 MHz | 13.4 deg |
| fast_high_cold | ff | high | 1.62 V | -40 C | 25.1 dB | 0.81 MHz | 74.6 deg | 4.70 MHz | 9.9 deg |
| fast_high_hot | ff | high | 1.62 V | 125 C | 26.2 dB | 0.98 MHz | 71.8 deg | 4.96 MHz | 11.1 deg |
| slow_low_cold | ss | low | 1.62 V | -40 C | 24.0 dB | 1.20 MHz | 71.2 deg | 5.37 MHz | 12.6 deg |
| slow_low_hot | ss | low | 1.62 V | 125 C | 25.5 dB | 1.35 MHz | 69.1 deg | 5.63 MHz | 13.5 deg |

Every point crosses unity once, and no point's gain rises above its DC
value, so the phase margin is that of the one crossing. The pole of G is
where the impedance into G's side of the break, the gate diode, the mirrors'
gates and the start-up device, has lost 45 degrees.

## What sets the margin

The DC loop gain is low, since Z and G are both diode nodes and only the
first stage gives voltage gain, and the first stage's pole at Y, with the
compensation MiM, is the dominant one. The loop must therefore cross unity
well below the pole of G. The first run of the study, with a 20 um MiM and a
gate diode of 2 um by 1 um, crossed at 3.1 to 6.4 MHz, near or past that
pole, and kept 23.2 to 47.4 degrees, six points below 45. The gate diode
then carried a quarter of the branch current. A 40 um MiM alone moved the
margin to 60.7 to 76.7 degrees. Drawing the sources' gate mirrors in 4 um by
2 um fingers for their matching then quadrupled G's gate capacitance, and
with the 40 um MiM the margin at tt fell to 44.7 degrees. A gate diode of one source unit,
16 um by 2 um, then carried the branch current and kept the pole of G at
4.3 to 5.3 MHz, and with the 40 um MiM every point kept 73 degrees or more.
The input pair of 64 um by 2 um, which keeps the amplifier's tail saturated
at 125 C (issue 26), doubled the first stage's gm, and with the 40 um MiM
unity gain rose to 1.5 to 2.5 MHz and the margin fell to 50.5 to 59.2
degrees. The block now has a 56 um MiM, twice the area, and unity gain at
0.8 to 1.4 MHz, where every point keeps 69 degrees or more. The earlier
designs ran through the same command with their sizing files edited by
hand, outside the repository, and the 40 um run of issue 26 on the
commit before the MiM's change.

## Checks

`tests/test_bias_loop.py` checks the margin reader on two-pole loops whose
unity frequency and margin are known by hand, a sweep that ends just past
unity, a loop that never reaches unity, a resonance that crosses three
times, and garbled or missing data files. It runs the stand-in loop
`tests/cases/bias_loop/two_pole_loop.sp` through the same break, decks and
reader, and holds the committed results to the current netlist's digest.
It holds every point to 45 degrees of phase margin, with a case just under
45 degrees in both orders. If the netlist changes, the digest test fails
until you run the command again.
