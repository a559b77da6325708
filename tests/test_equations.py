"""Equations: the paper's numbers, textbook forms against numerical solves, bad input."""

import math

import numpy as np
import pytest
import sympy

from clarm.analysis import equations as eq


def db(ratio):
    return 20 * math.log10(ratio)


# Paper's own numbers

def test_common_mode_ratio_paper_case():
    # Take 2 mV of threshold spread at 100 mV of overdrive
    ratio = eq.common_mode_ratio(2e-3, 100e-3)
    print(f"eq. 1 at 2 mV and 100 mV: {ratio:.4f}")
    assert ratio == pytest.approx(0.03)


def test_degenerated_gm_hand_value():
    # Take 10 mS under 100 ohm, so gm Rs = 1 halves it
    gm = eq.degenerated_gm(10e-3, 100.0)
    print(f"eq. 6 at 10 mS and 100 ohm: {gm * 1e3:.3f} mS")
    assert gm == pytest.approx(5e-3)
    assert eq.degenerated_gm(10e-3, 0.0) == pytest.approx(10e-3)


def test_input_resistance_hand_value():
    # Take 100 ohm beside 1/gm of 25 ohm
    resistance = eq.input_resistance(100.0, 40e-3)
    print(f"eq. 8 at 100 ohm and 40 mS: {resistance:.2f} ohm")
    assert resistance == pytest.approx(20.0)


def test_leakage_gain_hand_value():
    # Take 3 mV of offset and a 0.25 V sine LO at 915 MHz
    slope = eq.lo_slope(0.25, 915e6)
    leakage = eq.leakage_gain(3e-3, slope, 1 / 915e6)
    print(f"LO slope {slope:.4e} V/s, eq. 2 leakage {leakage:.5e}")
    assert slope == pytest.approx(1.43728e9, rel=1e-5)
    assert leakage == pytest.approx(3e-3 / (math.pi * 0.25))
    assert leakage == pytest.approx(3.8197e-3, rel=1e-4)


def test_im2_output_hand_value():
    # Take M = 1 %, 1 uA differential, 10 uA common mode, 1 % load spread
    current = eq.im2_output(0.01, 1e-6, 10e-6, 10.0, 1000.0)
    print(f"eq. 3 IM2 output: {current * 1e9:.2f} nA")
    assert current == pytest.approx(math.sqrt(2.01e-14))
    assert current == pytest.approx(141.77e-9, rel=1e-4)


def test_im2_output_without_common_mode_is_leakage_alone():
    current = eq.im2_output(0.02, 5e-6, 0.0, 10.0, 1000.0)
    print(f"eq. 3 with no common mode: {current * 1e9:.1f} nA")
    assert current == pytest.approx(0.1e-6)


def test_noise_penalty_paper_worst_case():
    # Take g1 = g3 = gq, the paper's worst case
    penalty = eq.noise_penalty_db(10e-3, 10e-3, 10e-3)
    print(f"noise penalty at g1 = g3 = gq: {penalty:.3f} dB")
    assert penalty == pytest.approx(10 * math.log10(1.5))
    assert round(penalty, 2) == 1.76


def test_noise_penalty_falls_with_a_stronger_follower():
    # Take gq twice g3, so each term of eq. 12 halves
    worst = eq.noise_penalty_db(10e-3, 10e-3, 10e-3)
    penalty = eq.noise_penalty_db(10e-3, 10e-3, 20e-3)
    print(f"noise penalty at gq = 2 g3: {penalty:.3f} dB against {worst:.3f} dB")
    assert penalty < worst
    assert penalty == pytest.approx(10 * math.log10(1.25))


def test_noise_penalty_counting_every_intermediate_device():
    penalty = eq.noise_penalty_db(10e-3, 10e-3, 10e-3, devices=4)
    print(f"noise penalty with four devices at eq. 12: {penalty:.3f} dB")
    assert penalty == pytest.approx(10 * math.log10(2))


def test_noise_penalty_matches_sympy_derivation():
    # Derive the ratio and hold the closed form against it
    g1, g3, gq = sympy.symbols("g1 g3 gq", positive=True)
    for devices in (2, 4):
        derived = eq.noise_ratio_expression(devices)
        closed = 1 + devices * g3**2 / (2 * gq * (g1 + g3))
        print(f"derived noise ratio, {devices} devices: {derived}")
        assert sympy.simplify(derived - closed) == 0
        worst = derived.subs({g1: 1, g3: 1, gq: 1})
        assert worst == sympy.Rational(devices + 4, 4)


def test_intermediate_noise_equals_quasi_device_at_equal_gm():
    # Expect eq. 12 to give 4kT gamma g3 when gq = g3
    noise = eq.intermediate_noise(10e-3, 10e-3, 300.0, 1.0)
    print(f"eq. 12 at 10 mS, 300 K: {noise:.4e} A^2/Hz")
    assert noise == pytest.approx(4 * eq.BOLTZMANN * 300.0 * 10e-3)
    assert noise == pytest.approx(1.65678e-22, rel=1e-5)
    assert eq.intermediate_noise(10e-3, 20e-3, 300.0, 1.0) == pytest.approx(noise / 2)


# Square law

def test_square_law_helpers():
    current = eq.square_law_current(0.05, 0.2)
    gm = eq.square_law_gm(0.05, 0.2)
    print(f"k 50 mA/V^2 at 200 mV: {current * 1e3:.3f} mA, {gm * 1e3:.2f} mS")
    assert current == pytest.approx(1e-3)
    assert gm == pytest.approx(10e-3)
    assert gm**2 == pytest.approx(2 * 0.05 * current)


def invert_series(transfer, rs, order=3):
    """Return the series of transfer(x) in v where v = x + rs transfer(x), to the given order."""
    v = sympy.Symbol("v")
    coefficients = sympy.symbols(f"c1:{order + 1}")
    x = sum(c * v ** (n + 1) for n, c in enumerate(coefficients))
    residue = sympy.expand(sympy.series(x + rs * transfer(x) - v, v, 0, order + 1).removeO())
    solution = sympy.solve([residue.coeff(v, n) for n in range(1, order + 1)], coefficients, dict=True)[0]
    output = sympy.series(transfer(x.subs(solution)), v, 0, order + 1).removeO()
    return [sympy.simplify(sympy.expand(output).coeff(v, n)) for n in range(1, order + 1)]


def test_square_term_attenuation_matches_series_inversion():
    # Invert one degenerated square-law device
    k, overdrive, rs = sympy.symbols("k V R", positive=True)
    gm = k * overdrive
    first, second, _ = invert_series(lambda u: gm * u + k / 2 * u**2, rs)
    print(f"degenerated device: a1 = {first}, a2 = {second}")
    assert sympy.simplify(first - gm / (1 + gm * rs)) == 0
    assert sympy.simplify(second - k / 2 / (1 + gm * rs) ** 3) == 0
    assert eq.square_term_attenuation(10e-3, 100.0) == pytest.approx(8.0)


def test_iip3_tail_form_matches_series_inversion():
    # Invert the tail pair's series under degeneration
    k, overdrive, rs = sympy.symbols("k V R", positive=True)
    gm = k * overdrive
    first, _, third = invert_series(lambda x: gm * x - k * x**3 / (8 * overdrive), rs)
    intercept = sympy.simplify(sympy.Rational(4, 3) * first / -third)
    print(f"tail pair A_IIP3^2 = {intercept}")
    assert sympy.simplify(intercept - sympy.Rational(32, 3) * overdrive**2 * (1 + gm * rs) ** 3) == 0


def solve_pair(k, overdrive, rs, tail, inputs):
    """Solve the square-law pair's equations on a grid of differential inputs; return dI."""
    inputs = np.asarray(inputs, dtype=float)
    if tail:
        # Bisect each device's current under an ideal tail
        total = k * overdrive**2
        low = np.zeros_like(inputs)
        high = np.full_like(inputs, total)
        for _ in range(200):
            middle = (low + high) / 2
            drive = (np.sqrt(2 * middle / k) - np.sqrt(2 * (total - middle) / k)
                     + rs * (2 * middle - total))
            above = drive > inputs
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        first = (low + high) / 2
        return 2 * first - total

    # Bisect each device's overdrive with its resistor to ground
    currents = []
    for half in (inputs / 2, -inputs / 2):
        target = overdrive + rs * k / 2 * overdrive**2 + half
        low = np.zeros_like(inputs)
        high = np.maximum(target, 0.0)
        for _ in range(200):
            middle = (low + high) / 2
            above = middle + rs * k / 2 * middle**2 > target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        currents.append(k / 2 * ((low + high) / 2) ** 2)
    return currents[0] - currents[1]


def fitted_iip3(k, overdrive, rs, tail):
    """Fit odd powers to the solved transfer; return the intercept amplitude."""
    inputs = np.linspace(-0.4, 0.4, 801) * overdrive
    output = solve_pair(k, overdrive, rs, tail, inputs)
    scaled = inputs / overdrive
    powers = np.arange(1, 14, 2)
    basis = np.stack([scaled**power for power in powers], axis=1)
    weights, *_ = np.linalg.lstsq(basis, output, rcond=None)
    first = weights[0] / overdrive
    third = weights[1] / overdrive**3
    return math.sqrt(4 / 3 * abs(first / third))


# Pair cases of k, overdrive, rs and tail
PAIRS = [
    (20e-3, 0.15, 0.0, True),
    (20e-3, 0.15, 100.0, True),
    (50e-3, 0.2, 300.0, True),
    (20e-3, 0.15, 100.0, False),
    (50e-3, 0.2, 300.0, False),
]


@pytest.mark.parametrize("k, overdrive, rs, tail", PAIRS)
def test_iip3_formula_against_numerical_fit(k, overdrive, rs, tail):
    amplitude, power = eq.iip3_degenerated_pair(k, overdrive, rs, tail=tail)
    fitted = fitted_iip3(k, overdrive, rs, tail)
    error = db(amplitude / fitted)
    print(f"k {k:g}, Vov {overdrive:g} V, Rs {rs:g} ohm, tail {tail}: "
          f"formula {amplitude:.4f} V ({power:.2f} dBm), fit {fitted:.4f} V, {error:+.4f} dB")
    assert abs(error) < 0.3
    assert power == pytest.approx(eq.available_power_dbm(amplitude))


def test_iip3_undegenerated_tail_pair_is_textbook_value():
    amplitude, _ = eq.iip3_degenerated_pair(20e-3, 0.15, 0.0)
    print(f"undegenerated pair at 150 mV: {amplitude:.4f} V")
    assert amplitude == pytest.approx(math.sqrt(32 / 3) * 0.15)


def test_iip3_pseudo_pair_without_degeneration_is_unbounded():
    amplitude, power = eq.iip3_degenerated_pair(20e-3, 0.15, 0.0, tail=False)
    print(f"pseudo-differential pair without degeneration: {amplitude}, {power}")
    assert math.isinf(amplitude) and math.isinf(power)


# Common-mode IM2 current of the Gm stage

def test_cm_im2_ratio_nmos_form():
    # Take kq = k1 / 2 and a follower gain of 0.8
    ratio = eq.cm_im2_ratio(0.05, 0.025, 0.8, quasi="nmos")
    print(f"NMOS quasi, A = 0.8: ratio {ratio:.4f}")
    assert ratio == pytest.approx(1 + 0.025 * 0.8**2 / 0.05)


def test_cm_im2_current_two_tone_value():
    # Take two 20 mV tones on an input device alone
    current = eq.cm_im2_current(0.05, 0.0, 0.8, 20e-3)
    print(f"input device alone, two 20 mV tones: {current * 1e6:.3f} uA")
    assert current == pytest.approx(0.05 * 20e-3**2 / 8)


def test_cm_im2_two_tone_against_numerical_spectrum():
    # Square two tones per node and read the f1 - f2 bin
    k1, kq, gain, amplitude = 0.05, 0.03, 0.9, 20e-3
    time = np.arange(1000) / 1000.0
    differential = amplitude * (np.cos(2 * np.pi * 5 * time) + np.cos(2 * np.pi * 6 * time))
    node = k1 / 2 * (differential / 2) ** 2 + kq / 2 * (gain * differential / 2) ** 2
    spectrum = 2 * np.abs(np.fft.rfft(node)) / time.size
    expected = eq.cm_im2_current(k1, kq, gain, amplitude, quasi="nmos")
    print(f"f1 - f2 bin {spectrum[1] * 1e6:.4f} uA, formula {expected * 1e6:.4f} uA")
    assert spectrum[1] == pytest.approx(expected, rel=1e-9)


def test_cancellation_conditions_force_the_current_relation():
    # Eliminate A between the linear and the square-law condition
    k1, kp, v1, vp, rs, gmf, gain = sympy.symbols("k1 kp V1 Vp Rs gmf A", positive=True)
    g1, gp = k1 * v1, kp * vp
    i1, ip = k1 * v1**2 / 2, kp * vp**2 / 2
    input_factor, quasi_factor = 1 + g1 * rs, 1 + gp / gmf
    linear_gain = g1 * quasi_factor / (gp * input_factor)
    square = k1 / input_factor**3 - gain**2 * kp / quasi_factor**3
    residue = square.subs(gain, linear_gain) * input_factor**3 * kp * vp**2 * quasi_factor / (2 * k1)
    print(f"square condition after the linear one: {sympy.simplify(residue)}")
    assert sympy.simplify(residue - (ip * quasi_factor - i1 * input_factor)) == 0


def test_cm_im2_ratio_zero_at_cancellation():
    # Size a PMOS quasi device to meet both conditions
    current, overdrive, rs, gmf, gain = 1e-3, 0.2, 100.0, 20e-3, 0.9
    k1 = 2 * current / overdrive**2
    g1 = eq.square_law_gm(k1, overdrive)
    target = eq.degenerated_gm(g1, rs) / gain
    gp = target / (1 - target / gmf)
    input_attenuation = eq.square_term_attenuation(g1, rs)
    quasi_attenuation = eq.square_term_attenuation(gp, 1 / gmf)
    kp = k1 * quasi_attenuation / (gain**2 * input_attenuation)
    quasi_current = gp**2 / (2 * kp)

    # Check both conditions, the net term and the current relation
    ratio = eq.cm_im2_ratio(k1, kp, gain, quasi="pmos", input_attenuation=input_attenuation,
                            quasi_attenuation=quasi_attenuation)
    relation = eq.cancellation_current(current, g1, rs, gp, gmf)
    print(f"PMOS quasi gp {gp * 1e3:.3f} mS, kp {kp * 1e3:.2f} mA/V^2, "
          f"I3p {quasi_current * 1e3:.4f} mA against {relation * 1e3:.4f} mA, ratio {ratio:.2e}")
    assert eq.degenerated_gm(g1, rs) == pytest.approx(gain * eq.degenerated_gm(gp, 1 / gmf))
    assert abs(ratio) < 1e-12
    assert relation == pytest.approx(quasi_current)


def test_cm_im2_ratio_half_quasi_width_leaves_half():
    # Take half the cancelling PMOS coefficient at equal attenuation
    ratio = eq.cm_im2_ratio(0.05, 0.05 / 2 / 0.81, 0.9, quasi="pmos")
    print(f"PMOS quasi at half width: ratio {ratio:.3f}")
    assert ratio == pytest.approx(0.5)


# Gain, IIP2 and two-tone powers

def test_two_tone_conversions():
    tone = eq.emf_amplitude(-30.0)
    lo = eq.emf_amplitude(-2.0)
    print(f"-30 dBm is {tone * 1e3:.2f} mV, -2 dBm is {lo:.4f} V")
    assert round(tone * 1e3, 1) == 20.0
    assert round(lo, 3) == 0.502
    assert eq.available_power_dbm(20e-3) == pytest.approx(-30.0)


def test_conversion_gain_hand_value():
    # Take Gm of 5 mS and 850 ohm loads
    gain = eq.conversion_gain_db(5e-3, 850.0)
    print(f"Gilbert gain at 5 mS and 850 ohm: {gain:.3f} dB")
    assert gain == pytest.approx(db(2 / math.pi * 5e-3 * 850.0))
    assert gain == pytest.approx(8.645, abs=1e-3)


def test_iip2_against_polynomial_intercept():
    # Take a gain of 10 and an intercept EMF of 10 V, so a2 = 1 per volt
    gain_db, load, intercept = 20.0, 1000.0, 10.0
    tone = eq.emf_amplitude(-30.0)
    im2_current = (10 / intercept) * tone**2 / load
    iip2 = eq.iip2_dbm(im2_current, load, gain_db, -30.0)
    expected = eq.available_power_dbm(intercept)
    print(f"IIP2 {iip2:.3f} dBm against {expected:.3f} dBm")
    assert iip2 == pytest.approx(expected)
    assert iip2 == pytest.approx(23.979, abs=1e-3)

    # Expect the same intercept from a tone 10 dB stronger
    stronger = eq.emf_amplitude(-20.0)
    again = eq.iip2_dbm((10 / intercept) * stronger**2 / load, load, gain_db, -20.0)
    assert again == pytest.approx(iip2)


# Cases that must fail

BAD = [
    ("zero overdrive", eq.common_mode_ratio, (2e-3, 0.0), "overdrive must be above zero"),
    ("negative overdrive", eq.common_mode_ratio, (2e-3, -0.1), "overdrive must be above zero"),
    ("negative sigma", eq.common_mode_ratio, (-1e-3, 0.1), "sigma_vth must not be negative"),
    ("zero overdrive current", eq.square_law_current, (0.05, 0.0), "overdrive must be above zero"),
    ("negative overdrive gm", eq.square_law_gm, (0.05, -1e-3), "overdrive must be above zero"),
    ("zero overdrive iip3", eq.iip3_degenerated_pair, (0.05, 0.0, 100.0), "overdrive"),
    ("negative degeneration", eq.degenerated_gm, (10e-3, -1.0), "rs must not be negative"),
    ("negative degeneration iip3", eq.iip3_degenerated_pair, (0.05, 0.2, -1.0), "rs"),
    ("zero input rs", eq.input_resistance, (0.0, 10e-3), "rs must be above zero"),
    ("zero load", eq.im2_output, (0.01, 1e-6, 1e-6, 10.0, 0.0), "r_load must be above zero"),
    ("negative load", eq.conversion_gain_db, (5e-3, -850.0), "r_load must be above zero"),
    ("zero load iip2", eq.iip2_dbm, (1e-7, 0.0, 10.0, -30.0), "r_load must be above zero"),
    ("negative load spread", eq.im2_output, (0.01, 1e-6, 1e-6, -1.0, 1000.0), "sigma_r"),
    ("zero period", eq.leakage_gain, (3e-3, 1e9, 0.0), "period must be above zero"),
    ("negative period", eq.leakage_gain, (3e-3, 1e9, -1e-9), "period must be above zero"),
    ("zero slope", eq.leakage_gain, (3e-3, 0.0, 1e-9), "slope must be above zero"),
    ("zero LO amplitude", eq.lo_slope, (0.0, 915e6), "amplitude must be above zero"),
    ("zero follower gm", eq.cancellation_current, (1e-3, 10e-3, 100.0, 5e-3, 0.0), "gmf"),
    ("zero temperature", eq.intermediate_noise, (10e-3, 10e-3, 0.0, 1.0), "temperature"),
    ("zero quasi gm", eq.noise_penalty_db, (10e-3, 10e-3, 0.0), "gmq must be above zero"),
    ("attenuation below one", eq.cm_im2_ratio, (0.05, 0.02, 0.9, "pmos", 1.0, 0.999), "quasi_attenuation"),
    ("unknown polarity", eq.cm_im2_current, (0.05, 0.02, 0.9, 20e-3, "bjt"), "quasi must be one of"),
    ("garbled text", eq.common_mode_ratio, ("two", 0.1), "sigma_vth is not a number"),
    ("missing value", eq.degenerated_gm, (None, 100.0), "gm is not a number"),
    ("not finite", eq.leakage_gain, (3e-3, float("nan"), 1e-9), "slope is not finite"),
    ("boolean", eq.square_law_gm, (True, 0.1), "k is not a number"),
    ("garbled power", eq.emf_amplitude, ("-30 dBm",), "power_dbm is not a number"),
]


@pytest.mark.parametrize("function, arguments, words", [case[1:] for case in BAD],
                         ids=[case[0] for case in BAD])
def test_bad_input_raises_with_one_line(function, arguments, words):
    with pytest.raises(ValueError) as error:
        function(*arguments)
    message = str(error.value)
    print(f"{function.__name__}{arguments}: {message}")
    assert "\n" not in message
    assert words in message
