"""Figures of the mixer benches twotone, drive, spread and isolation.

Each bench function reads the waveform files that its deck wrote into one
run folder and returns its figures, in print order, and a few lines of
notes. You run one through python3 -m clarm.measure BENCH. The conventions
are those of "Clarm architecture" (section Measurement conventions).

| Bench | Files | Window | Bin | Floor bins |
| --- | --- | --- | --- | --- |
| twotone | twotone.txt | 0.2 us to 1.2 us | 1 MHz | 2, 3, 8, 9, 13, 14, 19, 20 MHz |
| drive | drive_diff.txt, drive_se.txt | 0.2 us to 1.2 us | 1 MHz | 2, 3, 8, 9, 13, 14, 19 MHz |
| spread | spread_1.62_-40.txt and the eight other points | 0.2 us to 0.4 us | 5 MHz | 30 to 100 MHz |
| isolation | isolation.txt | 0.2 us to 1.2 us | 1 MHz | 905 to 925 MHz less 915 MHz |

Conversion gain is the differential IF amplitude at 5 MHz over the
differential RF amplitude at the pins at 920 MHz. The drive bench instead
divides the IF amplitude by the source's EMF amplitude in both runs, so that
its two gains compare the outputs at equal available power.

Each floor is the median of its bins. The two-tone IF bins hold fourth- and
fifth-order products only, and twotone prints its floor as floor_dbc. One
RF tone puts its IF products on multiples of 5 MHz, so the drive bins are
the two-tone bins less 20 MHz, and drive notes the floor of each of its two
runs. Every 5 MHz bin of a spread point is an IF harmonic, and from 30 MHz
up it holds products of order 12 and more only, so spread notes the highest
floor of its nine points. The isolation bins lie beside the LO, where an
LO-only run has no product.

A run is void, and the script exits 1 with a one-line reason, where
- the RF tone at the pins is below 1 % of its EMF, or an IF tone below a
  thousandth of the RF amplitude at the pins (a conversion gain of -60 dB),
- the IF floor of a twotone, drive or spread run lies above -60 dBc, since
  a sample corrupted in a way that still parses spreads over every bin and
  moves the tones with it, while a real run's floor lies near -108 dBc,
- the IF floor bins are exactly zero, which no simulated waveform has.

Where an IM2 or IM3 tone, or the isolation's 915 MHz leak, lies less than
10 dB above its floor, you get the figure of a product 10 dB above the
floor, which errs on the safe side of its row, and its flag at 1. The
isolation floor is taken as no lower than -180 dBm, so that RF pins of
exactly zero still give a bound.
"""

import math
from pathlib import Path

import numpy as np

from clarm.measure.spectrum import amplitudes
from clarm.measure.waveform import STEP, MeasureError, read_wrdata, uniform

# Sources of the conventions: EMF amplitudes in V behind 50 ohm in all
SOURCE_OHM = 50.0
RF_EMF = 0.020
LO_EMF = 0.502

# Tones in Hz
LO_HZ = 915e6
RF_HZ = (920e6, 921e6)
IF_HZ = (5e6, 6e6)
IM3_HZ = (4e6, 7e6)
IM2_HZ = 1e6

# Floor bins of the two-tone IF, which hold fourth- and fifth-order products only
FLOOR_HZ = tuple(frequency * 1e6 for frequency in (2, 3, 8, 9, 13, 14, 19, 20))

# Floor bins of a one-tone IF, those of the two-tone IF less 20 MHz, where no multiple of 5 MHz falls
DRIVE_FLOOR_HZ = tuple(frequency * 1e6 for frequency in (2, 3, 8, 9, 13, 14, 19))

# Floor bins of the spread IF, its 6th to 20th harmonics, which a -30 dBm tone reaches only in order 12 and more
SPREAD_FLOOR_HZ = tuple(frequency * 1e6 for frequency in range(30, 101, 5))

# A floor above this voids a run, since a corrupted sample that still parses spreads over every bin
FLOOR_LIMIT_DBC = -60.0

# Floor bins of the isolation run, beside the LO, where an LO-only run has no product
ISOLATION_FLOOR_HZ = tuple(frequency * 1e6 for frequency in range(905, 926) if frequency != 915)

# A product closer to the floor than this gives a bound
FLOOR_MARGIN_DB = 10.0

# Take the isolation floor as no lower than this, so that RF pins of exactly zero give a finite bound.
# A symmetric schematic's leak reads about -161 dBm at its floor, well above it.
RESOLUTION_DBM = -180.0
RESOLUTION_W = 1e-3 * 10 ** (RESOLUTION_DBM / 10)

# Windows in s
TWOTONE_WINDOW = (0.2e-6, 1.2e-6)
SPREAD_WINDOW = (0.2e-6, 0.4e-6)

# Spread grid: supplies in V, temperatures in C, and the supply's slack
SUPPLIES = (1.62, 1.80, 1.98)
TEMPERATURES = (-40, 27, 125)
SUPPLY_SLACK = 1e-3

# Currents at -40 C and 125 C closer than this share are taken as one temperature
CURRENT_SLACK = 1e-6

# Missing tones: RF at the pins against its EMF, IF against the RF at the pins
PIN_FRACTION = 0.01
IF_FRACTION = 1e-3

# Vectors of each file, as the decks write them
IF_RF = ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)"]
TWOTONE_VECTORS = [*IF_RF, "i(vdd)"]
DRIVE_VECTORS = IF_RF
SPREAD_VECTORS = [*IF_RF, "v(vdd)", "i(vdd)"]
ISOLATION_VECTORS = ["v(rf_p)", "v(rf_n)"]


def available_dbm(emf):
    """Available power of an EMF amplitude behind 50 ohm, in dBm."""
    return 10 * math.log10(emf * emf / (8 * SOURCE_OHM) / 1e-3)


def db(ratio):
    """Amplitude ratio in dB."""
    return 20 * math.log10(ratio)


def point_label(supply, temperature):
    """Label of a spread point, such as 1v62_m40c."""
    volts = f"{supply:.2f}".replace(".", "v")
    degrees = f"m{-temperature}" if temperature < 0 else f"{temperature}"
    return f"{volts}_{degrees}c"


def spread_file(supply, temperature):
    """Waveform file of a spread point, as the deck names it, such as spread_1.62_-40.txt."""
    return f"spread_{supply:.2f}_{temperature}.txt"


def window(data, name, start, stop):
    """One column on the uniform grid of a window."""
    return uniform(data["time"], data[name], start, stop)


def differential(data, plus, minus, start, stop):
    """Difference of two columns on the uniform grid of a window."""
    return uniform(data["time"], data[plus] - data[minus], start, stop)


def require_pin_tone(amplitude, frequency, source):
    """Refuse an RF tone at the pins below 1 % of its EMF."""
    if not amplitude >= PIN_FRACTION * RF_EMF:
        raise MeasureError(f"{source}: RF tone at {frequency / 1e6:.6g} MHz missing at the pins "
                           f"({amplitude:.3g} V against an EMF of {RF_EMF:.3g} V)")


def require_if_tone(amplitude, frequency, reference, source):
    """Refuse an IF tone below a thousandth of the RF amplitude at the pins."""
    if not amplitude >= IF_FRACTION * reference:
        raise MeasureError(f"{source}: IF tone at {frequency / 1e6:.6g} MHz missing "
                           f"({amplitude:.3g} V against {reference:.3g} V of RF at the pins)")


def dbm(power):
    """Power in W as text in dBm, or zero."""
    return f"{10 * math.log10(power / 1e-3):.4f} dBm" if power > 0 else "exactly zero"


def floor_dbc(floor, fundamental_db, source):
    """The floor relative to the fundamental in dBc; refuse a floor of zero or above the limit."""
    if floor <= 0:
        raise MeasureError(f"{source}: the floor bins are exactly zero")
    relative = db(floor) - fundamental_db
    if relative > FLOOR_LIMIT_DBC:
        raise MeasureError(f"{source}: IF floor at {relative:+.2f} dBc lies above the {FLOOR_LIMIT_DBC:g} dBc limit "
                           "(a corrupted sample spreads over every bin)")
    return relative


def bounded(product, floor):
    """The product's amplitude, or the floor's bound where it is too close; and a flag."""
    bound = floor * 10 ** (FLOOR_MARGIN_DB / 20)
    if product < bound:
        return bound, 1
    return product, 0


def twotone(folder):
    """Gain, IIP3, IIP2, supply current and floor of the two-tone run."""
    source = "twotone.txt"
    data = read_wrdata(Path(folder) / source, TWOTONE_VECTORS)
    start, stop = TWOTONE_WINDOW
    output = differential(data, "v(if_p)", "v(if_n)", start, stop)
    pins = differential(data, "v(rf_p)", "v(rf_n)", start, stop)
    current = window(data, "i(vdd)", start, stop)

    # Read the tones
    rf = amplitudes(pins, STEP, RF_HZ)
    for amplitude, frequency in zip(rf, RF_HZ):
        require_pin_tone(amplitude, frequency, source)
    tones = amplitudes(output, STEP, (*IF_HZ, *IM3_HZ, IM2_HZ))
    fundamentals, third, second = tones[:2], tones[2:4], tones[4]
    for amplitude, frequency, reference in zip(fundamentals, IF_HZ, rf):
        require_if_tone(amplitude, frequency, reference, source)

    # Take the floor as the median of its bins, and refuse one above the limit
    floor = float(np.median(amplitudes(output, STEP, FLOOR_HZ)))
    fundamental_db = (db(fundamentals[0]) + db(fundamentals[1])) / 2
    relative = floor_dbc(floor, fundamental_db, source)

    # Take IIP3 for the pairs (5, 4) and (6, 7) MHz, the lower of the two
    input_dbm = available_dbm(RF_EMF)
    intercepts, flags = [], []
    for fundamental, product in zip(fundamentals, third):
        used, limited = bounded(product, floor)
        flags.append(limited)
        intercepts.append(input_dbm + (db(fundamental) - db(used)) / 2)
    lower = int(np.argmin(intercepts))

    # Take IIP2 from the mean of the fundamentals and the 1 MHz tone
    used, second_limited = bounded(second, floor)
    intercept2 = input_dbm + fundamental_db - db(used)

    figures = {
        "gain_db": db(fundamentals[0] / rf[0]),
        "iip3_dbm": intercepts[lower],
        "iip3_floor_limited": flags[lower],
        "iip2_dbm": intercept2,
        "iip2_floor_limited": second_limited,
        "idd_ma": -float(np.mean(current)) * 1e3,
        "floor_dbc": relative,
    }
    notes = [f"IIP3 of the (5, 4) MHz pair {intercepts[0]:.4f} dBm, of the (6, 7) MHz pair {intercepts[1]:.4f} dBm"]
    return figures, notes


def single_tone(data, source, start, stop, floor_hz):
    """IF amplitude at 5 MHz, differential RF amplitude at the pins at 920 MHz, and the IF floor in dBc."""
    output = differential(data, "v(if_p)", "v(if_n)", start, stop)
    pins = differential(data, "v(rf_p)", "v(rf_n)", start, stop)
    (rf,) = amplitudes(pins, STEP, RF_HZ[:1])
    require_pin_tone(rf, RF_HZ[0], source)
    (tone,) = amplitudes(output, STEP, IF_HZ[:1])
    require_if_tone(tone, IF_HZ[0], rf, source)

    # Take the floor as the median of its bins, and refuse one above the limit
    floor = float(np.median(amplitudes(output, STEP, floor_hz)))
    return tone, rf, floor_dbc(floor, db(tone), source)


def single_tone_gain(folder, source, reference):
    """Gain over a reference amplitude and over the pins' RF, and the floor, from one 1.2 us run."""
    data = read_wrdata(Path(folder) / source, DRIVE_VECTORS)
    tone, rf, floor = single_tone(data, source, *TWOTONE_WINDOW, DRIVE_FLOOR_HZ)
    return db(tone / reference), db(tone / rf), floor


def drive(folder):
    """Gains at equal available power, differential and single-ended, and their difference."""
    differential_db, differential_pins_db, differential_floor = single_tone_gain(folder, "drive_diff.txt", RF_EMF)
    single_db, single_pins_db, single_floor = single_tone_gain(folder, "drive_se.txt", RF_EMF)
    figures = {
        "gain_diff_db": differential_db,
        "gain_se_db": single_db,
        "se_penalty_db": differential_db - single_db,
    }
    notes = [f"gain over the differential RF at the pins: {differential_pins_db:.4f} dB differential, "
             f"{single_pins_db:.4f} dB single-ended",
             f"floor {differential_floor:.2f} dBc differential, {single_floor:.2f} dBc single-ended"]
    return figures, notes


def spread(folder):
    """Conversion gain at the nine points of supply and temperature, and its spread."""
    start, stop = SPREAD_WINDOW
    figures, notes, currents, floors = {}, [], {}, {}
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            label = point_label(supply, temperature)
            source = spread_file(supply, temperature)
            data = read_wrdata(Path(folder) / source, SPREAD_VECTORS)

            # Hold the point's supply to the one asked for
            measured = float(np.mean(window(data, "v(vdd)", start, stop)))
            if abs(measured - supply) > SUPPLY_SLACK:
                raise MeasureError(f"{source}: supply reads {measured:.4f} V where {supply:.2f} V was asked; "
                                   "each point must run alterparam, reset, option temp, then tran")
            current = -float(np.mean(window(data, "i(vdd)", start, stop)))
            currents[(supply, temperature)] = current

            # Read the gain and the floor
            tone, rf, floors[(supply, temperature)] = single_tone(data, source, start, stop, SPREAD_FLOOR_HZ)
            figures[f"gain_{label}_db"] = db(tone / rf)
            notes.append(f"point {supply:.2f} V {temperature} C: supply {measured:.4f} V, "
                         f"current {current * 1e3:.4f} mA, gain {figures[f'gain_{label}_db']:.4f} dB")

    # Require the temperature to reach the circuit at every supply
    for supply in SUPPLIES:
        cold, hot = currents[(supply, TEMPERATURES[0])], currents[(supply, TEMPERATURES[-1])]
        if abs(cold - hot) <= CURRENT_SLACK * max(abs(cold), abs(hot)):
            raise MeasureError(f"supply current at {supply:.2f} V is {cold * 1e3:.6f} mA at both "
                               f"{TEMPERATURES[0]} C and {TEMPERATURES[-1]} C; the temperature was not applied")
    gains = list(figures.values())
    figures["gain_spread_db"] = max(gains) - min(gains)

    # Note the highest floor
    supply, temperature = max(floors, key=floors.get)
    notes.append(f"highest floor {floors[(supply, temperature)]:.2f} dBc, at {supply:.2f} V {temperature} C")
    return figures, notes


def isolation(folder):
    """LO available power over the 915 MHz power delivered into the RF source."""
    source = "isolation.txt"
    data = read_wrdata(Path(folder) / source, ISOLATION_VECTORS)
    start, stop = TWOTONE_WINDOW
    resistance = SOURCE_OHM / 2

    # Sum the power into both source resistors, at the LO and in the floor bins
    frequencies = (LO_HZ, *ISOLATION_FLOOR_HZ)
    power = np.zeros(len(frequencies))
    for pin in ISOLATION_VECTORS:
        tones = amplitudes(window(data, pin, start, stop), STEP, frequencies)
        power += tones * tones / (2 * resistance)
    leak, floor = float(power[0]), float(np.median(power[1:]))
    used = max(floor, RESOLUTION_W)

    # Bound a leak less than 10 dB above the floor, zero included
    bound = used * 10 ** (FLOOR_MARGIN_DB / 10)
    printed, limited = (bound, 1) if leak < bound else (leak, 0)
    available = LO_EMF * LO_EMF / (8 * SOURCE_OHM)
    figures = {
        "lo_rf_db": 10 * math.log10(available / printed),
        "lo_rf_floor_limited": limited,
    }
    notes = [f"915 MHz power into the RF source {dbm(leak)}, floor {dbm(floor)}, taken as {dbm(used)}"]
    return figures, notes

