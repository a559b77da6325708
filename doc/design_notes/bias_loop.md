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
python3 -m clarm.analysis.bias_loop [--workers N] [--runs build/bias_loop]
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
crossings of `clarm.analysis.bias_crossings`, one ngspice run of one thread
a worker, and writes `clarm/analysis/data/bias_loop.csv`, which names the
netlist it ran by its SHA-256. It runs three workers unless you give
--workers.

## Results

These figures come from `python3 -m clarm.analysis.bias_loop --workers 3`
on the commit that added the study, in 13 s of wall time.

| Point | Devices | Resistors | Supply | Temperature | DC loop gain | Unity frequency | Phase margin | Pole of G | Lag of G at unity |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | typical | 1.8 V | 27 C | 30.2 dB | 5.16 MHz | 31.4 deg | 4.96 MHz | 46.1 deg |
| ss_hot_low | ss | high | 1.62 V | 125 C | 30.6 dB | 3.10 MHz | 47.4 deg | 4.67 MHz | 33.7 deg |
| ff_cold_high | ff | low | 1.98 V | -40 C | 29.7 dB | 6.43 MHz | 23.2 deg | 5.30 MHz | 50.5 deg |
| slow_cold | ss | high | 1.62 V | -40 C | 30.9 dB | 4.95 MHz | 28.4 deg | 4.34 MHz | 48.8 deg |
| fast_hot | ff | low | 1.62 V | 125 C | 26.6 dB | 4.16 MHz | 43.4 deg | 5.59 MHz | 36.7 deg |
| fast_high_cold | ff | high | 1.62 V | -40 C | 30.1 dB | 4.89 MHz | 28.5 deg | 4.49 MHz | 47.5 deg |
| fast_high_hot | ff | high | 1.62 V | 125 C | 26.5 dB | 3.52 MHz | 45.1 deg | 4.86 MHz | 35.9 deg |
| slow_low_cold | ss | low | 1.62 V | -40 C | 29.9 dB | 6.23 MHz | 25.2 deg | 5.03 MHz | 51.1 deg |
| slow_low_hot | ss | low | 1.62 V | 125 C | 29.7 dB | 3.61 MHz | 46.4 deg | 5.35 MHz | 34.2 deg |

Every point crosses unity once, and no point's gain rises above its DC
value, so the phase margin is that of the one crossing. The pole of G is
where the impedance into G's side of the break, the gate diode, the mirrors'
gates and the start-up device, has lost 45 degrees.

## What limits the margin

Six of the nine points keep less than 45 degrees. The DC loop gain is low,
since Z and G are both diode nodes and only the first stage gives voltage
gain, and the first stage's pole at Y is the dominant one. The loop then
crosses unity near or past the pole of G, which takes the lag in the last
column. The cold points cross highest, where the first stage's
transconductance is highest, and keep the least margin. The design is not
changed here: a larger compensation capacitor at Y or more current in the
gate diode would move the crossing below the pole of G.

## Checks

`tests/test_bias_loop.py` checks the margin reader on two-pole loops whose
unity frequency and margin are known by hand, a sweep that ends just past
unity, a loop that never reaches unity, a resonance that crosses three
times, and garbled or missing data files. It runs the stand-in loop
`tests/cases/bias_loop/two_pole_loop.sp` through the same break, decks and
reader, and holds the committed results to the current netlist's digest.
Its test of 45 degrees at every point is a strict xfail under
`clarm:miss:bias.phase_margin` in `signoff/pending`. If the netlist
changes, the digest test fails until you run the command again.
