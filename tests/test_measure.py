"""Mixer bench figures from synthetic waveforms.

Each test writes the waveform files of one bench run with numpy in ngspice's
wrdata format, with tones of known amplitude on whole-MHz bins, and compares
the figures of clarm.measure with their closed form from those tones.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clarm.measure.mixer import (DRIVE_VECTORS, ISOLATION_VECTORS, SPREAD_VECTORS, SUPPLIES, TEMPERATURES,
                                 TWOTONE_VECTORS, drive, floor_dbc, isolation, spread, twotone)
from clarm.measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Run ends and time steps in s
RUN_END = 1.2e-6
SPREAD_END = 0.4e-6
FINE_STEP = 10e-12
COARSE_STEP = 20e-12

# Agreement with the closed form, in dB and in mA
TOLERANCE_DB = 0.01
TOLERANCE_MA = 1e-6

# Available power of the 20 mV RF EMF behind 50 ohm, 1 uW
INPUT_DBM = 10 * math.log10(0.020 ** 2 / (8 * 50) / 1e-3)

# Available power of the 0.502 V LO EMF behind 50 ohm, in W
LO_AVAILABLE_W = 0.502 ** 2 / (8 * 50)

# Differential amplitudes of the two-tone run in V, and its supply current in A
PIN = 0.015
FUNDAMENTALS = (0.05, 0.04)
THIRD = (1e-4, 5e-5)
SECOND = 2e-5
FLOOR = 1e-7
CURRENT = 3.1e-3

# Floor bins in MHz and their share of FLOOR, whose median is 1 and mean is not
FLOOR_SHARES = {2: 0.25, 3: 4.0, 8: 1.0, 9: 0.5, 13: 2.0, 14: 1.0, 19: 0.75, 20: 1.5}

# Isolation floor bins in MHz, beside the LO, with shares whose median is 1
ISOLATION_SHARES = {mhz: (0.5, 1.0, 2.0, 0.5, 2.0)[index % 5]
                    for index, mhz in enumerate(m for m in range(905, 926) if m != 915)}

# Drive floor bins in MHz, the two-tone bins less 20 MHz, with shares whose median is 1
DRIVE_SHARES = {2: 0.25, 3: 4.0, 8: 1.0, 9: 0.5, 13: 2.0, 14: 1.0, 19: 0.75}

# Spread floor bins in MHz, 30 to 100 MHz, with shares whose median is 1
SPREAD_SHARES = {mhz: (0.5, 1.0, 2.0)[index % 3] for index, mhz in enumerate(range(30, 101, 5))}

# Floor of a clean synthetic run, and the limit above which a run is void, in dBc
CLEAN_DBC = -110.0
LIMIT_DBC = -60.0

# Resolution power of the isolation floor, -180 dBm in W
RESOLUTION_W = 1e-21

# Spread labels of the supplies and temperatures
VOLT_LABELS = {1.62: "1v62", 1.80: "1v80", 1.98: "1v98"}
DEGREE_LABELS = {-40: "m40c", 27: "27c", 125: "125c"}


def decibels(ratio):
    """Amplitude ratio in dB."""
    return 20 * math.log10(ratio)


def uniform_time(end, step):
    """Time axis from 0 to end in equal steps."""
    return step * np.arange(int(round(end / step)) + 1)


def gapped_time(gap):
    """The 10 ps axis of a run with one step of gap from 0.7 us, the benches' maximum being 40 ps."""
    time = uniform_time(RUN_END, FINE_STEP)
    start = 70000
    following = start + int(gap / FINE_STEP)
    time = np.delete(time, range(start + 1, following))
    time[start + 1] = time[start] + gap
    return time


def jittered_time(end, seed=915):
    """Time axis from 0 to end in random steps of 5 to 15 ps, the last at most 20 ps."""
    random = np.random.default_rng(seed)
    steps = random.uniform(5e-12, 15e-12, size=int(end / 5e-12) + 16)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < end - 5e-12], end)
    assert np.diff(time).max() <= 20e-12
    return time


def tones(time, amplitudes):
    """Sum of cosines by frequency in Hz, each with its own phase."""
    total = np.zeros_like(time)
    for frequency, amplitude in amplitudes.items():
        total += amplitude * np.cos(2 * np.pi * frequency * time + 0.7 * frequency / 1e6)
    return total


def write_wrdata(path, names, time, columns):
    """Write columns as ngspice wrdata does under wr_singlescale and wr_vecnames."""
    table = np.column_stack([time, *columns])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15s}" for name in ["time", *names]) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ", newline=" \n")
    return path


def if_tones(fundamentals=FUNDAMENTALS, third=THIRD, second=SECOND, floor=FLOOR, extra=None):
    """Differential IF tones of the two-tone run by frequency in Hz."""
    output = {5e6: fundamentals[0], 6e6: fundamentals[1], 4e6: third[0], 7e6: third[1], 1e6: second}
    output.update({mhz * 1e6: floor * share for mhz, share in FLOOR_SHARES.items()})
    output.update(extra or {})
    return output


def write_twotone(folder, output=None, pins=PIN, current=CURRENT, time=None):
    """Write twotone.txt with the IF tones given, both RF tones at the pins and a supply current."""
    time = uniform_time(RUN_END, FINE_STEP) if time is None else time
    output = tones(time, if_tones() if output is None else output)
    rf = tones(time, {920e6: pins, 921e6: pins})

    # Add a start-up current that ends before the window, and a ripple of whole periods
    supply = -current - 0.2e-3 * np.sin(2 * np.pi * 5e6 * time) - 5e-3 * (time < 0.1e-6)
    columns = [0.9 + output / 2, 0.9 - output / 2, 0.6 + rf / 2, 0.6 - rf / 2, supply]
    return write_wrdata(Path(folder) / "twotone.txt", TWOTONE_VECTORS, time, columns)


def write_drive(folder, name, tone, plus, minus, floor=CLEAN_DBC):
    """Write one drive run with a 5 MHz IF tone, its floor in dBc, and 920 MHz tones of given amplitude a pin."""
    time = uniform_time(RUN_END, FINE_STEP)

    # Put strong harmonics on 10, 15 and 20 MHz, which the floor must not count
    output = {5e6: tone, 10e6: tone / 100, 15e6: tone / 100, 20e6: tone / 100}
    output.update({mhz * 1e6: tone * 10 ** (floor / 20) * share for mhz, share in DRIVE_SHARES.items()})
    output = tones(time, output)
    columns = [0.9 + output / 2, 0.9 - output / 2,
               0.6 + tones(time, {920e6: plus}), 0.6 - tones(time, {920e6: minus})]
    return write_wrdata(Path(folder) / name, DRIVE_VECTORS, time, columns)


def point_current(supply, temperature):
    """Supply current of a spread point in A, rising with supply and temperature."""
    return 3e-3 * supply / 1.8 * (1 + 1e-3 * (temperature - 27))


def write_spread(folder, gains, supply_reads=None, current=point_current, floors=None):
    """Write the nine spread files with the gain in dB of each point, and the floor in dBc of some."""
    time = uniform_time(SPREAD_END, FINE_STEP)
    rf = tones(time, {920e6: PIN})
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            # Put a strong third harmonic on 15 MHz, which the floor must not count
            tone = PIN * 10 ** (gains[(supply, temperature)] / 20)
            floor = tone * 10 ** ((floors or {}).get((supply, temperature), CLEAN_DBC) / 20)
            output = tones(time, {5e6: tone, 15e6: tone / 100,
                                  **{mhz * 1e6: floor * share for mhz, share in SPREAD_SHARES.items()}})
            vdd = supply if supply_reads is None else supply_reads
            columns = [0.9 + output / 2, 0.9 - output / 2, 0.6 + rf / 2, 0.6 - rf / 2,
                       vdd + 1e-3 * np.sin(2 * np.pi * 5e6 * time),
                       np.full_like(time, -current(supply, temperature))]

            # Name the file as the deck's wrdata spread_{$point}_{$temperature}.txt does
            name = f"spread_{supply:.2f}_{temperature}.txt"
            write_wrdata(Path(folder) / name, SPREAD_VECTORS, time, columns)


def write_isolation(folder, plus, minus, floor=1e-6, rest=0.6):
    """Write isolation.txt with 915 MHz leaks on each RF pin and a floor beside them, about a resting voltage."""
    time = uniform_time(RUN_END, FINE_STEP)
    beside = {mhz * 1e6: floor * share for mhz, share in ISOLATION_SHARES.items()}
    columns = [rest + tones(time, {915e6: plus, 1830e6: plus / 10, **beside}),
               rest + tones(time, {915e6: minus, 1830e6: minus / 10, **beside})]
    return write_wrdata(Path(folder) / "isolation.txt", ISOLATION_VECTORS, time, columns)


def just_above_limit(source):
    """Pattern of the error of a floor at -59.90 dBc in source."""
    return rf"{re.escape(source)}: IF floor at -59\.90 dBc lies above the -60 dBc limit"


def check(figures, expected, tolerance=TOLERANCE_DB):
    """Print each figure beside its hand value and require them to agree."""
    for name, hand in expected.items():
        measured = figures[name]
        print(f"  {name}: hand {hand:.4f}, measured {measured:.4f}")
        assert abs(measured - hand) <= tolerance, f"{name} reads {measured}, by hand {hand}"


# Two-tone run

@pytest.mark.parametrize("axis", ["uniform 10 ps", "uniform 20 ps", "jittered", "one gap of 40 ps"])
def test_twotone_known_tones(axis, tmp_path):
    time = {"uniform 10 ps": uniform_time(RUN_END, FINE_STEP), "uniform 20 ps": uniform_time(RUN_END, COARSE_STEP),
            "jittered": jittered_time(RUN_END), "one gap of 40 ps": gapped_time(40e-12)}[axis]
    write_twotone(tmp_path, time=time)
    figures, notes = twotone(tmp_path)
    print(f"twotone on a {axis} axis of {len(time)} points: {notes[0]}")

    # Compute the figures by hand
    fundamental_db = (decibels(0.05) + decibels(0.04)) / 2
    check(figures, {
        "gain_db": decibels(0.05 / 0.015),
        "iip3_dbm": min(INPUT_DBM + (decibels(0.05) - decibels(1e-4)) / 2,
                        INPUT_DBM + (decibels(0.04) - decibels(5e-5)) / 2),
        "iip2_dbm": INPUT_DBM + fundamental_db - decibels(2e-5),
        "floor_dbc": decibels(1e-7) - fundamental_db,
    })
    check(figures, {"idd_ma": 3.1}, TOLERANCE_MA)
    assert figures["iip3_floor_limited"] == 0
    assert figures["iip2_floor_limited"] == 0


def test_twotone_picks_the_weaker_pair_in_both_orders(tmp_path):
    # Swap the strong and weak IM3 tones between the two pairs
    hand = INPUT_DBM + (decibels(0.05) - decibels(1e-4)) / 2
    found = {}
    for weaker, third in (("(5, 4) MHz", (1e-4, 1e-5)), ("(6, 7) MHz", (1e-5, 1e-4))):
        write_twotone(tmp_path, if_tones(fundamentals=(0.05, 0.05), third=third))
        figures, notes = twotone(tmp_path)
        print(f"twotone with the weaker pair {weaker}: {notes[0]}")
        check(figures, {"iip3_dbm": hand})
        found[weaker] = figures["iip3_dbm"]
    assert abs(found["(5, 4) MHz"] - found["(6, 7) MHz"]) <= TOLERANCE_DB


def test_twotone_floor_ignores_a_strong_11_mhz_product(tmp_path):
    # Measure the floor without and with a second-order product at 11 MHz, 14 dB under the 5 MHz tone
    hand = decibels(1e-7) - (decibels(0.05) + decibels(0.04)) / 2
    for strong in (0.0, 0.01):
        write_twotone(tmp_path, if_tones(extra={11e6: strong}))
        figures, _ = twotone(tmp_path)
        print(f"twotone with {strong * 1e3:g} mV at 11 MHz:")
        check(figures, {"floor_dbc": hand})


def test_twotone_iip2_at_the_floor_prints_its_bound(tmp_path):
    # Put the IM2 tone 6 dB above the floor, under the 10 dB margin
    write_twotone(tmp_path, if_tones(second=2e-7))
    figures, _ = twotone(tmp_path)
    fundamental_db = (decibels(0.05) + decibels(0.04)) / 2
    bound = INPUT_DBM + fundamental_db - (decibels(1e-7) + 10)
    true = INPUT_DBM + fundamental_db - decibels(2e-7)
    print(f"twotone with IM2 at 6 dB over the floor: true IIP2 {true:.4f} dBm")
    check(figures, {"iip2_dbm": bound})
    assert figures["iip2_floor_limited"] == 1
    assert figures["iip3_floor_limited"] == 0
    assert figures["iip2_dbm"] < true


def test_twotone_iip3_at_the_floor_prints_its_bound(tmp_path):
    # Put both IM3 tones 6 dB above the floor, under the 10 dB margin
    write_twotone(tmp_path, if_tones(third=(2e-7, 2e-7)))
    figures, _ = twotone(tmp_path)
    bound = INPUT_DBM + (decibels(0.04) - (decibels(1e-7) + 10)) / 2
    true = INPUT_DBM + (decibels(0.04) - decibels(2e-7)) / 2
    print(f"twotone with IM3 at 6 dB over the floor: true IIP3 {true:.4f} dBm")
    check(figures, {"iip3_dbm": bound})
    assert figures["iip3_floor_limited"] == 1
    assert figures["iip2_floor_limited"] == 0
    assert figures["iip3_dbm"] < true



@pytest.mark.parametrize("bounded_first", [True, False], ids=["bounded_pair_first", "bounded_pair_second"])
def test_twotone_iip3_flag_follows_the_printed_pair(bounded_first, tmp_path):
    # Put one IM3 tone at the floor and the other strong, so the strong pair's true IIP3 is the lower
    weak, strong = 2e-7, 1e-3
    third = (weak, strong) if bounded_first else (strong, weak)
    write_twotone(tmp_path, if_tones(fundamentals=(0.05, 0.05), third=third))
    figures, _ = twotone(tmp_path)
    true = INPUT_DBM + (decibels(0.05) - decibels(strong)) / 2
    print(f"twotone with one IM3 at the floor: printed {figures['iip3_dbm']:.4f} dBm, "
          f"hand {true:.4f} dBm, flag {figures['iip3_floor_limited']}")
    check(figures, {"iip3_dbm": true})
    assert figures["iip3_floor_limited"] == 0


@pytest.mark.parametrize("offset", [-0.1, 0.1], ids=["below", "above"])
def test_twotone_floor_beside_its_limit(offset, tmp_path):
    # Raise the floor bins to the limit and a tenth of a dB either side
    target = LIMIT_DBC + offset
    fundamental_db = (decibels(0.05) + decibels(0.04)) / 2
    write_twotone(tmp_path, if_tones(floor=10 ** ((fundamental_db + target) / 20)))
    print(f"twotone with its floor at {target:.2f} dBc:")
    if offset > 0:
        with pytest.raises(MeasureError, match=just_above_limit("twotone.txt")) as error:
            twotone(tmp_path)
        print(f"  {error.value}")
    else:
        check(twotone(tmp_path)[0], {"floor_dbc": target})


# Figures either side of each row's limit

def gain_case(target):
    """IF tones for a gain of target dB."""
    return if_tones(fundamentals=(0.015 * 10 ** (target / 20), 0.015 * 10 ** (target / 20))), "gain_db"


def iip3_case(target):
    """IF tones for an IIP3 of target dBm."""
    # Solve target = INPUT_DBM + (fundamental - product) / 2 for the product
    product = 0.05 * 10 ** (-(target - INPUT_DBM) / 10)
    return if_tones(fundamentals=(0.05, 0.05), third=(product, product)), "iip3_dbm"


def iip2_case(target):
    """IF tones for an IIP2 of target dBm."""
    # Solve target = INPUT_DBM + fundamental - product for the product
    product = 0.05 * 10 ** (-(target - INPUT_DBM) / 20)
    return if_tones(fundamentals=(0.05, 0.05), second=product), "iip2_dbm"


@pytest.mark.parametrize("case, limit", [(gain_case, 6.0), (iip3_case, -10.0), (iip2_case, 35.0)],
                         ids=["gain", "iip3", "iip2"])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["below", "above"])
def test_twotone_figure_beside_its_limit(case, limit, offset, tmp_path):
    output, name = case(limit + offset)
    write_twotone(tmp_path, output)
    figures, _ = twotone(tmp_path)
    print(f"twotone {name} set to {limit + offset:.2f} beside the limit {limit:g}:")
    check(figures, {name: limit + offset})
    assert (figures[name] - limit) * offset > 0


# Drive run

@pytest.mark.parametrize("penalty", [0.5, -0.5, 0.99, 1.01])
def test_drive_gains_over_the_emf(penalty, tmp_path):
    # Drive 16 mV differential at the pins, then 9 mV on rf_p alone, from the same EMF
    differential_tone = 0.06
    single_tone = differential_tone * 10 ** (-penalty / 20)
    write_drive(tmp_path, "drive_diff.txt", differential_tone, 0.008, 0.008)
    write_drive(tmp_path, "drive_se.txt", single_tone, 0.009, 0.0)
    figures, notes = drive(tmp_path)
    print(f"drive with a {penalty:+.2f} dB penalty: {notes[0]}, {notes[1]}")
    assert notes[1] == f"floor {CLEAN_DBC:.2f} dBc differential, {CLEAN_DBC:.2f} dBc single-ended"
    check(figures, {
        "gain_diff_db": decibels(differential_tone / 0.020),
        "gain_se_db": decibels(single_tone / 0.020),
        "se_penalty_db": penalty,
    })
    assert (figures["se_penalty_db"] - 1.0) * (penalty - 1.0) > 0


@pytest.mark.parametrize("offset", [-0.1, 0.1], ids=["below", "above"])
@pytest.mark.parametrize("run", ["drive_diff.txt", "drive_se.txt"])
def test_drive_floor_beside_its_limit(run, offset, tmp_path):
    # Raise the floor of one run to the limit and a tenth of a dB either side, and keep the other clean
    floors = {"drive_diff.txt": CLEAN_DBC, "drive_se.txt": CLEAN_DBC, run: LIMIT_DBC + offset}
    write_drive(tmp_path, "drive_diff.txt", 0.06, 0.008, 0.008, floors["drive_diff.txt"])
    write_drive(tmp_path, "drive_se.txt", 0.05, 0.009, 0.0, floors["drive_se.txt"])
    print(f"drive with the floor of {run} at {LIMIT_DBC + offset:.2f} dBc:")
    if offset > 0:
        with pytest.raises(MeasureError, match=just_above_limit(run)) as error:
            drive(tmp_path)
        print(f"  {error.value}")
    else:
        _, notes = drive(tmp_path)
        print(f"  {notes[1]}")
        assert notes[1] == (f"floor {floors['drive_diff.txt']:.2f} dBc differential, "
                            f"{floors['drive_se.txt']:.2f} dBc single-ended")


def test_floor_of_exactly_zero_voids_the_run():
    with pytest.raises(MeasureError, match=r"drive_diff\.txt: the floor bins are exactly zero") as error:
        floor_dbc(0.0, decibels(0.06), "drive_diff.txt")
    print(f"floor of exactly zero: {error.value}")


# Spread run

def spread_gains(base, step_supply, step_temperature):
    """Gain in dB of each point, linear in supply and temperature."""
    return {(supply, temperature): base + step_supply * (supply - 1.80) / 0.18 + step_temperature * (temperature - 27)
            for supply in SUPPLIES for temperature in TEMPERATURES}


def test_spread_known_gains(tmp_path):
    gains = spread_gains(9.0, 0.5, -0.01)
    write_spread(tmp_path, gains)
    figures, notes = spread(tmp_path)
    print(f"spread over nine points, first {notes[0]}")

    # Check every point's gain and the spread, 10.17 dB less 7.52 dB
    check(figures, {f"gain_{VOLT_LABELS[supply]}_{DEGREE_LABELS[temperature]}_db": gain
                    for (supply, temperature), gain in gains.items()})
    check(figures, {"gain_spread_db": (9.0 + 0.5 + 0.67) - (9.0 - 0.5 - 0.98)})


@pytest.mark.parametrize("target", [2.99, 3.01], ids=["below", "above"])
def test_spread_beside_its_limit(target, tmp_path):
    # Spread the gains over shares of the target, from 0 to 1
    shares = (0.0, 0.25, 0.5, 0.1, 0.4, 0.6, 0.3, 0.8, 1.0)
    points = [(supply, temperature) for temperature in TEMPERATURES for supply in SUPPLIES]
    write_spread(tmp_path, {point: 8.0 + target * share for point, share in zip(points, shares)})
    figures, _ = spread(tmp_path)
    print(f"spread set to {target:.2f} dB beside the 3 dB limit:")
    check(figures, {"gain_spread_db": target})
    assert (figures["gain_spread_db"] - 3.0) * (target - 3.0) > 0


FIRST_POINT, LAST_POINT = (1.62, -40), (1.98, 125)


@pytest.mark.parametrize("offset", [-0.1, 0.1], ids=["below", "above"])
@pytest.mark.parametrize("point", [FIRST_POINT, LAST_POINT], ids=["first_point", "last_point"])
def test_spread_floor_beside_its_limit(point, offset, tmp_path):
    # Raise the floor of one point to the limit and a tenth of a dB either side
    supply, temperature = point
    write_spread(tmp_path, spread_gains(9.0, 0.5, -0.01), floors={point: LIMIT_DBC + offset})
    print(f"spread with the floor at {supply:.2f} V {temperature} C at {LIMIT_DBC + offset:.2f} dBc:")
    if offset > 0:
        with pytest.raises(MeasureError, match=just_above_limit(f"spread_{supply:.2f}_{temperature}.txt")) as error:
            spread(tmp_path)
        print(f"  {error.value}")
    else:
        _, notes = spread(tmp_path)
        print(f"  {notes[-1]}")
        assert notes[-1] == f"highest floor -60.10 dBc, at {supply:.2f} V {temperature} C"


@pytest.mark.parametrize("higher, lower", [(FIRST_POINT, LAST_POINT), (LAST_POINT, FIRST_POINT)],
                         ids=["first_point_higher", "last_point_higher"])
def test_spread_notes_the_highest_floor_in_both_orders(higher, lower, tmp_path):
    write_spread(tmp_path, spread_gains(9.0, 0.5, -0.01), floors={higher: -80.0, lower: -90.0})
    _, notes = spread(tmp_path)
    print(f"spread with floors of -80 and -90 dBc: {notes[-1]}")
    assert notes[-1] == f"highest floor -80.00 dBc, at {higher[0]:.2f} V {higher[1]} C"


def test_spread_refuses_a_supply_not_asked(tmp_path):
    # Write 1.80 V at every point, as a sweep without reset does
    write_spread(tmp_path, spread_gains(9.0, 0.5, -0.01), supply_reads=1.80)
    with pytest.raises(MeasureError, match=r"spread_1\.62_-40\.txt: supply reads 1\.8000 V where 1\.62 V") as error:
        spread(tmp_path)
    print(f"spread at 1.80 V everywhere: {error.value}")


def test_spread_refuses_one_current_at_both_temperatures(tmp_path):
    write_spread(tmp_path, spread_gains(9.0, 0.5, -0.01), current=lambda supply, temperature: 3e-3 * supply / 1.8)
    with pytest.raises(MeasureError, match="at both -40 C and 125 C; the temperature was not applied") as error:
        spread(tmp_path)
    print(f"spread with currents flat in temperature: {error.value}")


# Isolation run

@pytest.mark.parametrize("plus, minus", [(2e-3, 1.5e-3), (1.5e-3, 2e-3)], ids=["plus_higher", "minus_higher"])
def test_isolation_known_leak(plus, minus, tmp_path):
    write_isolation(tmp_path, plus, minus)
    figures, notes = isolation(tmp_path)
    print(f"isolation with {plus * 1e3:g} mV and {minus * 1e3:g} mV at 915 MHz: {notes[0]}")

    # Sum the power into 25 ohm at each pin
    leak = (2e-3 ** 2 + 1.5e-3 ** 2) / (2 * 25)
    check(figures, {"lo_rf_db": 10 * math.log10(LO_AVAILABLE_W / leak)})
    assert figures["lo_rf_floor_limited"] == 0


def test_isolation_leak_at_the_floor_prints_its_bound(tmp_path):
    # Put 2 uV on each pin, 6 dB above a floor of 1 uV on each pin
    write_isolation(tmp_path, 2e-6, 2e-6, floor=1e-6)
    figures, notes = isolation(tmp_path)
    floor = 2 * 1e-6 ** 2 / (2 * 25)
    true = 10 * math.log10(LO_AVAILABLE_W / (2 * 2e-6 ** 2 / (2 * 25)))
    print(f"isolation with the leak 6 dB over the floor: {notes[0]}, true {true:.4f} dB")
    check(figures, {"lo_rf_db": 10 * math.log10(LO_AVAILABLE_W / (10 * floor))})
    assert figures["lo_rf_floor_limited"] == 1
    assert figures["lo_rf_db"] < true


@pytest.mark.parametrize("plus_share, minus_share", [(1.0, 0.5), (0.5, 1.0)], ids=["plus_higher", "minus_higher"])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["below", "above"])
def test_isolation_leak_beside_the_margin(offset, plus_share, minus_share, tmp_path):
    # Put the leak 10 dB over the floor and a hundredth of a dB either side, unequal on the pins
    floor = 2 * 1e-6 ** 2 / (2 * 25)
    leak = floor * 10 ** ((10 + offset) / 10)
    scale = math.sqrt(leak * 2 * 25 / (plus_share ** 2 + minus_share ** 2))
    write_isolation(tmp_path, scale * plus_share, scale * minus_share, floor=1e-6)
    figures, notes = isolation(tmp_path)
    true = 10 * math.log10(LO_AVAILABLE_W / leak)
    print(f"isolation with the leak {10 + offset:.2f} dB over the floor: {notes[0]}, true {true:.4f} dB")
    if offset > 0:
        check(figures, {"lo_rf_db": true})
        assert figures["lo_rf_floor_limited"] == 0
    else:
        check(figures, {"lo_rf_db": 10 * math.log10(LO_AVAILABLE_W / (10 * floor))})
        assert figures["lo_rf_floor_limited"] == 1
        assert figures["lo_rf_db"] < true


# Leaks in dBm over a floor of exactly zero, just past the resolution's bound of -170 dBm
ZERO_FLOOR_LEAKS = {"zero pins": None, "leak of -170.01 dBm": -170.01, "leak of -169.99 dBm": -169.99}


@pytest.mark.parametrize("case", list(ZERO_FLOOR_LEAKS))
def test_isolation_over_a_floor_of_zero(case, tmp_path):
    # Rest the pins at exactly 0 V, so that the floor bins are zero or nearly so
    leak_dbm = ZERO_FLOOR_LEAKS[case]
    leak = 0.0 if leak_dbm is None else 1e-3 * 10 ** (leak_dbm / 10)
    pin = math.sqrt(leak * 25)
    write_isolation(tmp_path, pin, pin, floor=0.0, rest=0.0)
    figures, notes = isolation(tmp_path)
    print(f"isolation with {case} over a floor of zero: {notes[0]}")

    # Bound by the resolution below -170 dBm, and read the leak above
    bound = 10 * math.log10(LO_AVAILABLE_W / (10 * RESOLUTION_W))
    if leak_dbm is None or leak_dbm < -170:
        check(figures, {"lo_rf_db": bound})
        assert figures["lo_rf_floor_limited"] == 1
        assert leak_dbm is None or figures["lo_rf_db"] < 10 * math.log10(LO_AVAILABLE_W / leak)
    else:
        check(figures, {"lo_rf_db": 10 * math.log10(LO_AVAILABLE_W / leak)})
        assert figures["lo_rf_floor_limited"] == 0
    if leak_dbm is None:
        assert "power into the RF source exactly zero, floor exactly zero, taken as -180.0000 dBm" in notes[0]


# Faults that void a run

def coarse(folder, end=RUN_END, **options):
    """Write twotone.txt on a 20 ps axis."""
    return write_twotone(folder, time=uniform_time(end, COARSE_STEP), **options)


def garble(folder, edit):
    """Write twotone.txt on a 20 ps axis and edit the fields of its line 30001."""
    edit_row(coarse(folder), 30000, edit)


def edit_row(path, row, edit):
    """Replace the fields of one data row by edit(fields)."""
    lines = path.read_text().splitlines()
    lines[row] = " ".join(edit(lines[row].split()))
    path.write_text("\n".join(lines) + "\n")


def swap_rows(path, row):
    """Swap one data row with the next."""
    lines = path.read_text().splitlines()
    lines[row], lines[row + 1] = lines[row + 1], lines[row]
    path.write_text("\n".join(lines) + "\n")


def without_6_mhz():
    """IF tones of the two-tone run less the 6 MHz tone."""
    output = if_tones()
    del output[6e6]
    return output


def scale_if_sample(fields):
    """Fields of a row with its v(if_p) sample times -1e6."""
    return [fields[0], f"{-1e6 * float(fields[1]):.8e}", *fields[2:]]


def set_if_sample(fields):
    """Fields of a row with its v(if_p) sample set to -2.1e+3 V."""
    return [fields[0], "-2.10000000e+03", *fields[2:]]


# Error of the floor that a corrupted IF sample spreads, as design review DR23 found it
DR23_MESSAGE = r"twotone\.txt: IF floor at [-+]\d+\.\d\d dBc lies above the -60 dBc limit"

FAULTS = {
    "missing file": (lambda folder: None, r"twotone\.txt is missing"),
    "empty file": (lambda folder: (folder / "twotone.txt").write_text(""), r"twotone\.txt is empty"),
    "wrong header": (lambda folder: edit_row(coarse(folder), 0, lambda fields: [*fields[:-1], "vdd#branch"]),
                     r"header 'time v\(if_p\) v\(if_n\) v\(rf_p\) v\(rf_n\) vdd#branch', expected .*i\(vdd\)'"),
    "garbled row": (lambda folder: garble(folder, lambda fields: [*fields[:2], "ngspice", *fields[3:]]),
                    r"line 30001: unparsed line"),
    "missing column": (lambda folder: garble(folder, lambda fields: fields[:-1]),
                       r"line 30001: 5 columns, expected 6"),
    "nan value": (lambda folder: garble(folder, lambda fields: [*fields[:1], "nan", *fields[2:]]),
                  r"line 30001: value not finite"),
    "time not rising": (lambda folder: swap_rows(coarse(folder), 30000),
                        r"time does not rise after 6e-07 s \(row 30001\)"),
    "short waveform": (lambda folder: coarse(folder, end=1.0e-6),
                       r"waveform is short: it ends at 1e-06 s"),
    "gap of 41 ps": (lambda folder: write_twotone(folder, time=gapped_time(41e-12)),
                     r"a step of 41 ps at 7e-07 s exceeds the 40 ps maximum"),
    "no 6 MHz IF tone": (lambda folder: coarse(folder, output=without_6_mhz()), r"IF tone at 6 MHz missing"),
    "no RF tone at the pins": (lambda folder: coarse(folder, pins=0.0), r"RF tone at 920 MHz missing at the pins"),
    "one IF sample times -1e6": (lambda folder: garble(folder, scale_if_sample), DR23_MESSAGE),
    "one IF sample at -2.1e+3": (lambda folder: garble(folder, set_if_sample), DR23_MESSAGE),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_twotone_fault_voids_the_run(fault, tmp_path):
    spoil, message = FAULTS[fault]
    spoil(tmp_path)
    with pytest.raises(MeasureError, match=message) as error:
        twotone(tmp_path)
    print(f"twotone with {fault}: {error.value}")


# Command line

def run_measure(*arguments, environment=None):
    """Run python3 -m clarm.measure; return the completed process."""
    environment = dict(os.environ if environment is None else environment, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "clarm.measure", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_figures(tmp_path):
    write_twotone(tmp_path)
    result = run_measure("twotone", str(tmp_path))
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr

    # Read the name = number lines
    printed = dict(re.findall(r"^(\w+) = (-?\d+(?:\.\d+)?)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"gain_db", "iip3_dbm", "iip3_floor_limited", "iip2_dbm", "iip2_floor_limited",
                            "idd_ma", "floor_dbc"}
    check({name: float(value) for name, value in printed.items()},
          {"gain_db": decibels(0.05 / 0.015), "iip3_dbm": INPUT_DBM + (decibels(0.05) - decibels(1e-4)) / 2,
           "iip3_floor_limited": 0, "iip2_floor_limited": 0, "idd_ma": 3.1})


def test_command_fails_on_a_bad_folder(tmp_path):
    coarse(tmp_path, pins=0.0)
    result = run_measure("twotone", str(tmp_path))
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "clarm.measure twotone: error:" in result.stderr
    assert "RF tone at 920 MHz missing at the pins" in result.stderr


def test_command_voids_a_corrupted_sample_in_one_line(tmp_path):
    # Set one IF sample to -2.1e+3, which still parses
    garble(tmp_path, set_if_sample)
    result = run_measure("twotone", str(tmp_path))
    lines = result.stderr.strip().splitlines()
    print(f"exit {result.returncode}: {lines}")
    assert result.returncode == 1
    assert len(lines) == 1
    assert re.search(DR23_MESSAGE, lines[0])
    assert "gain_db" not in result.stdout


@pytest.mark.parametrize("current", [0.0, -1e-10], ids=["zero", "minus_0.1_nA"])
def test_command_prints_zero_current_without_a_sign(current, tmp_path):
    write_twotone(tmp_path, current=current)
    result = run_measure("twotone", str(tmp_path))
    print(f"twotone at {current * 1e9:g} nA: {[line for line in result.stdout.splitlines() if 'idd' in line]}")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^idd_ma = 0\.000000$", result.stdout, re.MULTILINE)
    assert "-0.000000" not in result.stdout


def test_command_prints_the_bound_of_zero_pins(tmp_path):
    write_isolation(tmp_path, 0.0, 0.0, floor=0.0, rest=0.0)
    result = run_measure("isolation", str(tmp_path))
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    bound = 10 * math.log10(LO_AVAILABLE_W / (10 * RESOLUTION_W))
    check({"lo_rf_db": float(printed["lo_rf_db"])}, {"lo_rf_db": bound})
    assert printed["lo_rf_floor_limited"] == "1"


def test_command_needs_a_folder():
    # Remove SIGNOFF_DIR so that no folder is known
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_measure("twotone", environment=environment)
    print(f"exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
